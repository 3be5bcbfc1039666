// Self-checking testbench of the logic around the real-number stage model.
`timescale 1ns/1ps

module tb_converter;

  localparam real PERIOD = 400.0;
  localparam real UNIT = 16777216.0;   // 2^24, fixed point of the logic's results
  localparam int  NO_CODE = -1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic [3:0]  avg_log2 = 4'd0;
  logic        a_hi, a_lo, b_hi, b_lo, x_hi, x_lo;
  logic        a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic        b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision;
  logic [9:0]  code;
  logic        valid, cal_busy;
  logic signed [31:0] offset, ratio_error_a, ratio_error_b;

  madra_logic dut (.*);

  madra_stage_model model (
      .clk, .a_vin, .a_cal_off, .a_cal_err, .a_force_en, .a_force_val,
      .b_cal_off, .b_cal_err, .b_force_en, .b_force_val, .final_decision,
      .a_hi, .a_lo, .b_hi, .b_lo, .x_hi, .x_lo);

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECKS
  string  case_name;
  integer failures = 0;
  bit     watching = 1'b0;

  task automatic fail(input string message);
    $display("FAIL %s: %s", case_name, message);
    failures = failures + 1;
  endtask

  // CASE
  integer k = 0;
  real    inputs [0:31];
  integer known_code [0:31];
  integer input_count = 0;
  real    ratio_tolerance = 2.0e-3;     // the method itself errs by about 2 a^2 here
  real    offset_tolerance = 0.25 / 512.0;

  task automatic add_input(input real value, input integer expected);
    inputs[input_count] = value;
    known_code[input_count] = expected;
    input_count = input_count + 1;
  endtask

  task automatic configure;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "calibration";

    if (case_name == "calibration" || case_name == "averaging") begin
      model.error_a = 0.02;
      model.error_b = -0.015;
      model.offset_a = 0.004;
      model.offset_b = -0.003;
      model.shift_hi_a = 0.04;
      model.shift_lo_a = -0.03;
      model.shift_hi_b = -0.05;
      model.shift_lo_b = 0.02;
      if (case_name == "averaging") begin
        k = 3;
        model.cal_dither = 0.002;
      end
      add_input(0.0, NO_CODE);
      add_input(0.93, NO_CODE);
      add_input(-0.95, NO_CODE);
      add_input(0.76, NO_CODE);
      add_input(-0.77, NO_CODE);
      add_input(0.58, NO_CODE);
      add_input(-0.61, NO_CODE);
      add_input(0.41, NO_CODE);
      add_input(-0.43, NO_CODE);
      add_input(0.24, NO_CODE);
      add_input(-0.26, NO_CODE);
      add_input(0.07, NO_CODE);
      add_input(-0.09, NO_CODE);
      add_input(0.2501, NO_CODE);
      add_input(-0.2499, NO_CODE);
      add_input(0.5 + 1.0 / 4096.0, NO_CODE);
      add_input(-0.125, NO_CODE);
    end else if (case_name == "negative_offset") begin
      model.offset_a = -0.0075;
      add_input(1.0, 1023);
      add_input(1.25, 1023);
      add_input(0.0, NO_CODE);
      add_input(-1.0, NO_CODE);
      add_input(-1.25, NO_CODE);
      add_input(0.5, NO_CODE);
      add_input(-0.5, NO_CODE);
    end else if (case_name == "positive_offset") begin
      model.offset_a = 0.0075;
      add_input(-1.0, 0);
      add_input(-1.25, 0);
      add_input(0.0, NO_CODE);
      add_input(1.0, NO_CODE);
      add_input(1.25, NO_CODE);
      add_input(0.5, NO_CODE);
      add_input(-0.5, NO_CODE);
    end else if (case_name == "ideal") begin
      add_input(1.0, 1023);
      add_input(-1.0, 0);
      add_input(0.0, 512);
      add_input(-1.0 / 1024.0, 511);
      add_input(0.5, 768);
      add_input(-0.5, 256);
    end else begin
      $display("FAIL unknown case %s", case_name);
      failures = failures + 1;
    end
  endtask

  // Icarus 13 reports $isunknown true on known vectors wider than 64 bits, so an X is found
  // through the reduction XOR instead.
  always @(clk) begin
    if (watching && (^{a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err,
                       b_force_en, b_force_val, final_decision, code, valid, cal_busy, offset,
                       ratio_error_a, ratio_error_b}) === 1'bx)
      fail($sformatf("unknown output at %0t", $time));
  end

  // Each switch control moves on one edge only: half a period away from the top-plate edge of the
  // phase it last served.
  logic [4:0] falling_hold;
  logic [4:0] rising_hold;

  always @(negedge clk) #1 falling_hold = {a_force_en, a_force_val, b_cal_off, b_cal_err, final_decision};
  always @(posedge clk) #1 rising_hold = {a_vin, a_cal_off, a_cal_err, b_force_en, b_force_val};

  always @(posedge clk) begin
    if (watching && {a_force_en, a_force_val, b_cal_off, b_cal_err, final_decision} !== falling_hold)
      fail($sformatf("falling-edge control moved at %0t", $time));
  end

  always @(negedge clk) begin
    if (watching && {a_vin, a_cal_off, a_cal_err, b_force_en, b_force_val} !== rising_hold)
      fail($sformatf("rising-edge control moved at %0t", $time));
  end

  // INPUTS
  integer next_input = 0;
  always @(posedge a_vin) begin
    model.vin = (next_input < input_count) ? inputs[next_input] : 0.0;
    next_input = next_input + 1;
  end

  // CODES
  integer codes_seen = 0;
  always @(negedge clk) begin
    if (watching && valid) begin
      check_code(codes_seen);
      codes_seen = codes_seen + 1;
    end
  end

  task automatic check_code(input integer n);
    integer id, ideal, low, high;
    real    y, level;
    id = model.normal_id[n];
    if (model.missing(id, 1, 11) != 0) begin
      fail($sformatf("conversion %0d lacks decisions", n));
      return;
    end
    y = model.normal_value(id, ratio_error_a / UNIT, ratio_error_b / UNIT) - offset / UNIT;
    level = 512.0 + y * 512.0;
    low = $floor(level - 1.0e-3);
    high = $floor(level + 1.0e-3);
    low = low < 0 ? 0 : (low > 1023 ? 1023 : low);
    high = high < 0 ? 0 : (high > 1023 ? 1023 : high);
    if (code != low && code != high)
      fail($sformatf("vin %f code %0d, reference %0d", model.input_value[id], code, low));
    if (n < input_count && known_code[n] != NO_CODE && code != known_code[n])
      fail($sformatf("vin %f code %0d, expected %0d", model.input_value[id], code, known_code[n]));
    ideal = $floor(512.0 + model.input_value[id] * 512.0);
    if (model.input_value[id] < 0.98 && model.input_value[id] > -0.98 && (code > ideal + 1 || code < ideal - 1))
      fail($sformatf("vin %f code %0d, ideal %0d", model.input_value[id], code, ideal));
    $display("code vin %9.6f code %4d reference level %9.4f", model.input_value[id], code, level);
  endtask

  task automatic check_calibration;
    real ratio_a, ratio_b, offset_value, expected_a, expected_b, expected_offset, true_offset;
    integer bad;
    ratio_a = ratio_error_a / UNIT;
    ratio_b = ratio_error_b / UNIT;
    offset_value = offset / UNIT;

    if (model.count_kind(model.A_OFF) != 2 ** k || model.count_kind(model.A_ERR) != 2 ** k
        || model.count_kind(model.B_OFF) != 2 ** k || model.count_kind(model.B_ERR) != 2 ** k
        || model.count_kind(model.OFFSET) != 2 ** k)
      fail("wrong number of calibration conversions");
    bad = 0;
    for (int id = 0; id < model.conversions; id++) begin
      if (model.kind[id] == model.OFFSET)
        bad = bad + model.missing(id, 1, 11);
      else if (model.kind[id] != model.NORMAL)
        bad = bad + model.missing(id, 2, 15);
    end
    if (bad != 0)
      fail($sformatf("%0d calibration decisions never taken", bad));

    expected_a = model.expected_ratio(model.A_OFF, model.A_ERR, k);
    expected_b = model.expected_ratio(model.B_OFF, model.B_ERR, k);
    expected_offset = model.expected_offset(ratio_a, ratio_b, k);
    true_offset = 2.0 / 3.0 * model.offset_a + 1.0 / 3.0 * model.offset_b;
    $display("cal a_a %.7f (reference %.7f, true %.7f) a_b %.7f (reference %.7f, true %.7f)",
             ratio_a, expected_a, model.error_a, ratio_b, expected_b, model.error_b);
    $display("cal offset %.4f LSB (reference %.4f, true %.4f)",
             offset_value * 512.0, expected_offset * 512.0, true_offset * 512.0);

    if ((ratio_a - expected_a) ** 2 > (1.5 / UNIT) ** 2)
      fail("a_a differs from the reference");
    if ((ratio_b - expected_b) ** 2 > (1.5 / UNIT) ** 2)
      fail("a_b differs from the reference");
    if ((offset_value - expected_offset) ** 2 > (1.0 / 524288.0) ** 2)
      fail("offset differs from the reference");
    if ((ratio_a - model.error_a) ** 2 > ratio_tolerance ** 2)
      fail("a_a far from the stage's ratio error");
    if ((ratio_b - model.error_b) ** 2 > ratio_tolerance ** 2)
      fail("a_b far from the stage's ratio error");
    if ((offset_value - true_offset) ** 2 > offset_tolerance ** 2)
      fail("offset far from the stage offsets");
  endtask

  // SEQUENCE
  // Rising edge 0 is the one that sees cal_start high.
  integer rising_edge = -1;
  bit     started = 1'b0;

  always @(posedge clk) begin
    if (rising_edge >= 0)
      rising_edge = rising_edge + 1;
    else if (watching && cal_start === 1'b1)
      rising_edge = 0;
  end

  // a_vin rises on the edge that starts the conversion, so it is read just after that edge
  always @(posedge clk) begin
    #1;
    if (rising_edge > 0 && a_vin === 1'b1 && !started) begin
      started = 1'b1;
      if (rising_edge != 3 + 35 * 2 ** k)
        fail($sformatf("first conversion on rising edge %0d, expected %0d", rising_edge, 3 + 35 * 2 ** k));
    end
  end

  initial begin
    configure();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    watching = 1'b1;
    repeat (2) @(negedge clk);
    cal_start = 1'b1;
    avg_log2 = k;
    @(negedge clk);
    cal_start = 1'b0;
    avg_log2 = 4'd0;

    @(negedge cal_busy);
    #1;
    check_calibration();

    while (codes_seen < input_count)
      @(negedge clk);
    repeat (2) @(negedge clk);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 40000);
    fail("timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
