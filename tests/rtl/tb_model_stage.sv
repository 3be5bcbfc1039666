// One model stage driven directly: comparator decisions, latch outputs and residues for known inputs.
`timescale 1ns/1ps

module tb_model_stage;

  logic hi, lo, x_hi, x_lo;

  madra_model_stage stage (.hi, .lo, .x_hi, .x_lo);

  // beside each trip point, both ends and the middle (V)
  real inputs [0:8] = '{-0.45, -0.2013, -0.2011, -0.1989, 0.0, 0.2049, 0.2061, 0.2071, 0.39};

  initial begin
    integer d, x;
    stage.vref = 0.8;
    stage.gain = 0.9993;
    stage.ratio = 0.017;
    stage.offset = 1.3e-3;
    stage.comparator_hi = 0.006;
    stage.comparator_lo = -0.0012;
    stage.comparator_hi_x = -0.004;
    stage.comparator_lo_x = 0.003;

    foreach (inputs[i]) begin
      stage.strobe(inputs[i], d);
      #2;
      stage.amplify(inputs[i], inputs[i], d);
      stage.strobe_own_output(x);
      #2;
      $display("sample %.6f d %0d hi %b lo %b residue %.9f x %0d x_hi %b x_lo %b", inputs[i], d, hi, lo,
               stage.residue, x, x_hi, x_lo);
    end

    // calibration charges: C1 on vref or VCM, C2 on VCM, d forced
    stage.amplify(0.8, 0.0, 1);
    $display("error %.9f", stage.residue);
    stage.amplify(0.0, 0.0, 0);
    $display("offset %.9f", stage.residue);
    $finish;
  end

endmodule
