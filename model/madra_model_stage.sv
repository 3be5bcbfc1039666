// One 1.5-bit stage of the converter in real numbers: core, comparator pair and decision latches.
`timescale 1ns/1ps

module madra_model_stage (
    output logic hi,
    output logic lo,
    output logic x_hi,
    output logic x_lo
);

  localparam real LATCH_DELAY = 1.0;  // ns, strobe to latch output

  // SETTINGS
  real vref = 0.8;
  real gain = 1.0;
  real ratio = 0.0;                   // C2 = (1 + ratio) C1, C1 in the feedback
  real offset = 0.0;                  // op-amp offset at the output
  real comparator_hi = 0.0;
  real comparator_lo = 0.0;
  real comparator_hi_x = 0.0;         // the pair as the final decision sees it
  real comparator_lo_x = 0.0;
  bit  biased = 1'b1;                 // the op-amp has its bias current

  real residue = 0.0;

  initial {hi, lo, x_hi, x_lo} = 4'b0101;

  function automatic integer compare(input real v, input real error_hi, input real error_lo);
    if (v > vref / 4.0 + error_hi)
      return 1;
    if (v < -vref / 4.0 + error_lo)
      return -1;
    return 0;
  endfunction

  // Strobe at the end of the sampling phase, on the stage's input
  task automatic strobe(input real v, output integer d);
    d = compare(v, comparator_hi, comparator_lo);
    hi <= #(LATCH_DELAY) d == 1;
    lo <= #(LATCH_DELAY) d >= 0;
  endtask

  // Extra strobe on the stage's own output, into the second latch pair
  task automatic strobe_own_output(output integer d);
    d = compare(residue, comparator_hi_x, comparator_lo_x);
    x_hi <= #(LATCH_DELAY) d == 1;
    x_lo <= #(LATCH_DELAY) d >= 0;
  endtask

  // AMPLIFY
  // C1 and C2 leave the sampling phase holding v1 and v2 against a summing node reset to the
  // output. C1 then closes the loop and C2 moves to d vref, so C1 v1 + C2 v2 = C1 r + C2 d vref.
  // With v1 = v2 = v this is r = G ((2 + a) v - (1 + a) d vref) + offset. An unbiased op-amp
  // leaves both outputs at the common mode.
  task automatic amplify(input real v1, input real v2, input integer d);
    residue = biased ? gain * (v1 + (1.0 + ratio) * (v2 - d * vref)) + offset : 0.0;
  endtask

endmodule
