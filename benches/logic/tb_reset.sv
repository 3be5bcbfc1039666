// Reset testbench: every output of the logic is known from reset on.
`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 400.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_start = 1'bx;
  logic [3:0]  avg_log2 = 4'bxxxx;
  logic        a_hi = 1'bx, a_lo = 1'bx, b_hi = 1'bx, b_lo = 1'bx, x_hi = 1'bx, x_lo = 1'bx;
  logic        ready = 1'bx;
  logic        a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic        b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision;
  logic [9:0]  code;
  logic        valid, cal_busy;
  logic signed [31:0] offset, ratio_error_a, ratio_error_b;
  logic [117:0] everything;

  madra_logic dut (.*);

  assign everything = {a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err,
                       b_force_en, b_force_val, final_decision, code, valid, cal_busy, offset,
                       ratio_error_a, ratio_error_b};

  // CHECKS
  // Icarus 13 reports $isunknown true on known vectors wider than 64 bits, so unknown bits are
  // counted one by one.
  integer unknowns = 0;
  integer failures = 0;
  bit     running = 1'b0;

  task automatic sample(input string where, input bit must_be_zero);
    integer count;
    count = 0;
    for (int i = 0; i < $bits(everything); i++)
      if (everything[i] !== 1'b0 && everything[i] !== 1'b1)
        count = count + 1;
    if (count != 0) begin
      $display("FAIL %0d unknown output bits %s", count, where);
      unknowns = unknowns + 1;
    end else if (must_be_zero && everything !== '0) begin
      $display("FAIL outputs not cleared %s", where);
      failures = failures + 1;
    end
  endtask

  always #(PERIOD / 2.0) if (running) clk = ~clk;

  always @(clk) begin
    #1;
    if (rst_n === 1'b0)
      sample($sformatf("in reset at %0t", $time), 1'b1);
    else if (rst_n === 1'b1 && running)
      sample($sformatf("at %0t", $time), 1'b0);
  end

  integer lcg = 99;

  // Decision latches change a few ns after every edge once the inputs are driven.
  bit driving = 1'b0;
  always @(clk) begin
    if (driving) begin
      #2;
      lcg = lcg * 1103515245 + 12345;
      {a_hi, a_lo, b_hi, b_lo, x_hi, x_lo} = lcg[21:16];
    end
  end

  initial begin
    // asynchronous reset with no clock and unknown inputs
    #10 rst_n = 1'b0;
    #1 sample("after asynchronous reset", 1'b1);

    // clock running in reset with unknown inputs
    running = 1'b1;
    repeat (6) @(negedge clk);

    // release, calibrate and convert
    {cal_start, avg_log2} = 5'b0_0000;
    ready = 1'b0;
    driving = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    repeat (3) @(negedge clk);
    ready = 1'b1;
    repeat (7 + 38 + 5 * 8) @(negedge clk);

    // ready lost in a conversion and back
    ready = 1'b0;
    repeat (4) @(negedge clk);
    ready = 1'b1;
    repeat (7 + 5 * 3) @(negedge clk);

    // reset in the middle of a conversion, then run again
    #100 rst_n = 1'b0;
    #1 sample("after reset in a conversion", 1'b1);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    repeat (38 + 5 * 4) @(negedge clk);

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures + unknowns);
    $finish;
  end

endmodule
