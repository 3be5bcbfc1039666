// Decision-level testbench of the conversion schedule and the paired capture of d11 and d1.
`timescale 1ns/1ps

module tb_decision_pairs;

  localparam real    PERIOD = 400.0;
  localparam int     K = 1;
  localparam int     BUSY = 2;                  // rising edge on which calibration starts
  localparam int     FIRST = 3 + 35 * 2 ** K;   // rising edge of the first normal conversion
  localparam int     CONVERSIONS = 24;
  localparam real    LATCH_DELAY = 2.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic [3:0]  avg_log2 = 4'd0;
  logic        a_hi = 1'b0, a_lo = 1'b1, b_hi = 1'b0, b_lo = 1'b1, x_hi = 1'b0, x_lo = 1'b1;
  logic        ready = 1'b1;
  logic        a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic        b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision;
  logic [9:0]  code;
  logic        valid, cal_busy;
  logic signed [31:0] offset, ratio_error_a, ratio_error_b;

  madra_logic dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECKS
  integer failures = 0;

  task automatic fail(input string message);
    $display("FAIL %s", message);
    failures = failures + 1;
  endtask

  // DECISIONS
  // Conversions 2 to 5 differ only in d11, each next to a d1 of the opposite sign, so a d11
  // taken from the wrong latch moves the code by one.
  integer decision [0:CONVERSIONS-1][1:11];
  integer lcg = 7;

  task automatic plan;
    for (int n = 0; n < CONVERSIONS; n++)
      for (int j = 1; j <= 11; j++) begin
        lcg = lcg * 1103515245 + 12345;
        decision[n][j] = ((lcg >>> 16) & 32'h7fff) % 3 - 1;
      end
    for (int j = 1; j <= 11; j++) begin
      decision[0][j] = 1;
      decision[1][j] = -1;
      for (int n = 2; n <= 5; n++)
        decision[n][j] = 0;
    end
    decision[2][11] = -1;
    decision[3][1] = 1;
    decision[3][11] = 1;
    decision[4][1] = -1;
    decision[4][11] = -1;
    decision[5][11] = 1;
    decision[6][1] = -1;
  endtask

  function automatic integer expected_code(input integer n);
    integer raw, level;
    raw = 0;
    for (int j = 1; j <= 11; j++)
      raw = raw + decision[n][j] * 2 ** (11 - j);
    level = 512 + ((raw >= 0) ? raw / 4 : -((-raw + 3) / 4));
    return level < 0 ? 0 : (level > 1023 ? 1023 : level);
  endfunction

  task automatic drive(output logic hi, output logic lo, input integer d);
    hi = d == 1;
    lo = d >= 0;
  endtask

  // EDGES
  // Edge 0 is the first rising edge that samples cal_start; the count goes up on both edges.
  // Outputs are checked as the edge arrives, and the latches answer 2 ns later.
  integer edge_count = -1;
  integer codes_seen = 0;
  bit     armed = 1'b0;

  always @(clk) begin : edges
    integer h, n, j;
    if (edge_count >= 0)
      edge_count = edge_count + 1;
    else if (armed && clk)
      edge_count = 0;
    h = edge_count - 2 * FIRST;

    // a_vin rises on the rising edge that starts a conversion, so the falling edge after it sees it
    if (edge_count >= 0 && !clk) begin
      if (h >= 1 && h % 10 == 1) begin
        if (a_vin !== 1'b1)
          fail($sformatf("a_vin low in the first cycle of conversion %0d", h / 10));
      end else if (a_vin !== 1'b0)
        fail($sformatf("a_vin high on falling edge %0d", edge_count / 2));
    end

    if (edge_count >= 0 && !clk) begin
      if (cal_busy !== (edge_count > 2 * BUSY && h < 2))
        fail($sformatf("cal_busy %b on falling edge %0d", cal_busy, h));
      if (h >= 13 && (h - 13) % 10 == 0) begin
        n = (h - 13) / 10;
        if (valid !== 1'b1)
          fail($sformatf("no valid for conversion %0d", n));
        else if (code !== expected_code(n))
          fail($sformatf("conversion %0d code %0d, expected %0d", n, code, expected_code(n)));
        else
          $display("conversion %0d code %0d", n, code);
        codes_seen = codes_seen + 1;
      end else if (valid !== 1'b0)
        fail($sformatf("valid out of turn on falling edge %0d", h));
      if (offset !== 0 || ratio_error_a !== 0 || ratio_error_b !== 0)
        fail("calibration results not zero");
    end

    if (h >= 1 && (h - 1) / 10 < CONVERSIONS) begin
      n = (h - 1) / 10;
      j = (h - 1) % 10 + 1;
      #(LATCH_DELAY);
      if (j % 2 == 1) begin
        drive(a_hi, a_lo, decision[n][j]);
        if (j == 1)
          drive(x_hi, x_lo, (n == 0) ? 0 : decision[n-1][11]);
      end else
        drive(b_hi, b_lo, decision[n][j]);
    end
  end

  initial begin
    plan();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    cal_start = 1'b1;
    avg_log2 = K;
    armed = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    while (codes_seen < CONVERSIONS - 1)
      @(negedge clk);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * (FIRST + 10 * CONVERSIONS));
    fail("timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
