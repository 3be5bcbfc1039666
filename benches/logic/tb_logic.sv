// Self-checking testbench of the calibration logic around the real-number converter model.
`timescale 1ns/1ps

module tb_logic;

  localparam real PERIOD = 400.0;
  localparam real UNIT = 16777216.0;    // 2^24, fixed point of the logic's results
  localparam int  NO_CODE = -1;
  localparam int  MAX_INPUTS = 64;
  localparam int  LOAD_EDGES = 6;       // rising edges from a conversion's start to its code
  localparam int  STEADY_AFTER = 7;     // the rising edge after ready rises, counted 1, that finds it steady

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_start = 1'b0;
  logic [3:0]  avg_log2 = 4'd0;
  real         vin = 0.0;
  logic        pd = 1'b0;
  logic        a_hi, a_lo, b_hi, b_lo, x_hi, x_lo, ready;
  logic        a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic        b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision;
  logic [9:0]  code;
  logic        valid, cal_busy;
  logic signed [31:0] offset, ratio_error_a, ratio_error_b;

  madra_logic dut (.*);

  madra_model model (
      .clk, .vin, .a_vin, .a_cal_off, .a_cal_err, .a_force_en, .a_force_val,
      .b_cal_off, .b_cal_err, .b_force_en, .b_force_val, .final_decision, .pd,
      .a_hi, .a_lo, .b_hi, .b_lo, .x_hi, .x_lo, .ready);

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECKS
  string  case_name;
  integer failures = 0;
  bit     watching = 1'b0;

  task automatic fail(input string message);
    $display("FAIL %s: %s", case_name, message);
    failures = failures + 1;
  endtask

  // Icarus 13 reports $isunknown true on some known concatenations, so unknown bits are found
  // through the reduction XOR, port by port.
  function automatic bit outputs_unknown;
    return (^{a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val}) === 1'bx
        || (^{b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision}) === 1'bx
        || (^code) === 1'bx || (^{valid, cal_busy}) === 1'bx
        || (^offset) === 1'bx || (^ratio_error_a) === 1'bx || (^ratio_error_b) === 1'bx;
  endfunction

  function automatic bit outputs_zero;
    return {a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err, b_force_en,
            b_force_val, final_decision, valid, cal_busy} === '0
        && code === '0 && offset === '0 && ratio_error_a === '0 && ratio_error_b === '0;
  endfunction

  always @(clk) begin
    #0.5;
    if (watching && outputs_unknown())
      fail($sformatf("unknown output at %0t", $time));
    if (watching && rst_n === 1'b0 && !outputs_zero())
      fail($sformatf("outputs not cleared in reset at %0t", $time));
  end

  // Each switch control moves on one edge only, half a period away from the top-plate edge of
  // the phase it last served.
  logic [4:0] falling_hold, rising_hold;

  always @(negedge clk) #1 falling_hold = {a_force_en, a_force_val, b_cal_off, b_cal_err, final_decision};
  always @(posedge clk) #1 rising_hold = {a_vin, a_cal_off, a_cal_err, b_force_en, b_force_val};

  always @(posedge clk)
    if (watching && rst_n && {a_force_en, a_force_val, b_cal_off, b_cal_err, final_decision} !== falling_hold)
      fail($sformatf("falling-edge control moved at %0t", $time));

  always @(negedge clk)
    if (watching && rst_n && {a_vin, a_cal_off, a_cal_err, b_force_en, b_force_val} !== rising_hold)
      fail($sformatf("rising-edge control moved at %0t", $time));

  // MODEL SETTINGS (V)
  real ratio_a, ratio_b, offset_a, offset_b, gain_a, gain_b, noise_v;

  task automatic set(input string name, input real value);
    bit known;
    model.set_parameter(name, value, known);
    if (!known)
      fail($sformatf("the model has no parameter %s", name));
  endtask

  task automatic set_model(input real comparator_error);
    set("vref", 0.8);
    set("gain_a", gain_a);
    set("gain_b", gain_b);
    set("ratio_a", ratio_a);
    set("ratio_b", ratio_b);
    set("offset_a", offset_a);
    set("offset_b", offset_b);
    set("comparator_hi_a", comparator_error);
    set("comparator_lo_a", -0.75 * comparator_error);
    set("comparator_hi_b", -1.25 * comparator_error);
    set("comparator_lo_b", 0.5 * comparator_error);
    set("comparator_hi_x", 0.6 * comparator_error);
    set("comparator_lo_x", -0.4 * comparator_error);
    set("noise_v", noise_v);
  endtask

  // INPUTS
  real    inputs [0:MAX_INPUTS-1];
  integer known_code [0:MAX_INPUTS-1];
  integer input_count = 0;
  integer next_input = 0;

  task automatic add_input(input real value, input integer expected);
    inputs[input_count] = value;
    known_code[input_count] = expected;
    input_count = input_count + 1;
  endtask

  // both ends, the middle, and next to the comparator thresholds and a major transition (V)
  real spread [0:16] = '{0.0, 0.744, -0.76, 0.608, -0.616, 0.464, -0.488, 0.328, -0.344, 0.192,
                         -0.208, 0.056, -0.072, 0.20008, -0.19992, 0.40015625, -0.1};

  task automatic add_spread;
    foreach (spread[i])
      add_input(spread[i], NO_CODE);
  endtask

  // Each conversion is kept with its start, the rising edge on which a_vin rises.
  realtime started [$];

  always @(posedge a_vin) begin
    vin = (next_input < input_count) ? inputs[next_input] : 0.0;
    next_input = next_input + 1;
    if (started.size() > 0 && $realtime - started[started.size() - 1] != 5.0 * PERIOD)
      fail($sformatf("a conversion at %0t, not five periods after the one before", $time));
    started.push_back($realtime);
  end

  madra_model_reference reference ();

  // READY
  // The logic's rule restated from times: a code is valid if ready was high from six periods
  // before its conversion's start to the falling edge before its code.
  realtime ready_time [$];
  bit      ready_level [$];

  always @(ready) begin
    ready_time.push_back($realtime);
    ready_level.push_back(ready === 1'b1);
  end

  function automatic bit ready_high_over(input realtime since, input realtime through);
    bit level;
    level = 1'b0;
    foreach (ready_time[i]) begin
      if (ready_time[i] <= since)
        level = ready_level[i];
      else if (ready_time[i] <= through && !ready_level[i])
        return 1'b0;
    end
    return level;
  endfunction

  // CODES
  integer k = 0;
  integer codes_seen = 0;
  integer conversions_seen = 0;
  integer unflagged = 0;
  integer code_of [0:MAX_INPUTS-1];
  integer worst_ideal = 0;              // LSB, distance of a code from the ideal transfer
  integer ideal_tolerance = 1;          // LSB
  bit     last_valid = 1'b0;

  // Checked half a period after the rising edge that would load the code of the oldest conversion
  always @(negedge clk) begin
    if (watching && rst_n && valid === 1'b1) begin
      if (last_valid)
        fail($sformatf("valid high for more than one cycle at %0t", $time));
      if (cal_busy)
        fail($sformatf("a code while calibrating at %0t", $time));
    end
    if (watching && rst_n && started.size() > 0 && $realtime > started[0] + (LOAD_EDGES + 0.25) * PERIOD)
      check_conversion();
    else if (watching && rst_n && valid === 1'b1)
      fail($sformatf("valid at %0t with no conversion due", $time));
    last_valid = valid === 1'b1;
  end

  task automatic check_conversion;
    integer  id, index;
    realtime start;
    bit      flagged;
    start = started.pop_front();
    index = conversions_seen;
    conversions_seen = conversions_seen + 1;
    id = reference.next_normal();
    if (id < 0) begin
      fail($sformatf("conversion %0d started at %0t never closed", index, start));
      return;
    end
    flagged = ready_high_over(start - LOAD_EDGES * PERIOD, start + (LOAD_EDGES - 0.5) * PERIOD);
    if (valid !== flagged)
      fail($sformatf("conversion %0d started at %0t: valid %b, expected %b", index, start, valid, flagged));
    if (valid === 1'b1)
      check_code(id, index);
    else
      unflagged = unflagged + 1;
    if (index < MAX_INPUTS)
      code_of[index] = valid === 1'b1 ? code : NO_CODE;
  endtask

  task automatic check_code(input integer id, input integer index);
    integer low, high, ideal, expected, got;
    real    level, value;
    value = model.input_of(id);
    expected = (index < input_count) ? known_code[index] : NO_CODE;
    if (index < input_count && value != inputs[index])
      fail($sformatf("conversion %0d belongs to input %f, not %f", index, value, inputs[index]));

    level = reference.level(id, ratio_error_a / UNIT, ratio_error_b / UNIT, offset / UNIT);
    low = $floor(level - 1.0e-3);
    high = $floor(level + 1.0e-3);
    low = low < 0 ? 0 : (low > 1023 ? 1023 : low);
    high = high < 0 ? 0 : (high > 1023 ? 1023 : high);
    got = code;
    if (got != low && got != high)
      fail($sformatf("vin %f code %0d, reference %0d", value, got, low));

    ideal = $floor(512.0 + 512.0 * value / 0.8);
    ideal = ideal < 0 ? 0 : (ideal > 1023 ? 1023 : ideal);
    if (expected != NO_CODE && got != expected)
      fail($sformatf("vin %f code %0d, expected %0d", value, got, expected));
    if (value > -0.784 && value < 0.784) begin
      if ((got - ideal) * (got - ideal) > ideal_tolerance * ideal_tolerance)
        fail($sformatf("vin %f code %0d, ideal %0d", value, got, ideal));
      if ((got - ideal) * (got - ideal) > worst_ideal * worst_ideal)
        worst_ideal = got - ideal;
    end
    codes_seen = codes_seen + 1;
  endtask

  // CALIBRATION
  task automatic check_calibration;
    real estimate_a, estimate_b, estimate_offset, reference_a, reference_b, reference_offset;
    real true_offset, ratio_tolerance_a, ratio_tolerance_b, offset_tolerance, noise_ratio;
    estimate_a = ratio_error_a / UNIT;
    estimate_b = ratio_error_b / UNIT;
    estimate_offset = offset / UNIT;

    for (int kind = 0; kind < reference.KINDS; kind++)
      if (reference.kind_count[kind] != 2 ** k)
        fail($sformatf("%0d conversions of kind %0d, not %0d", reference.kind_count[kind], kind, 2 ** k));

    reference_a = reference.ratio_error(reference.A_OFF, reference.A_ERR, k);
    reference_b = reference.ratio_error(reference.B_OFF, reference.B_ERR, k);
    reference_offset = reference.converter_offset(k, estimate_a, estimate_b);

    // The stages that digitize a calibration residue are not corrected themselves, so an
    // estimate errs by up to about 2 |a| (|a_A| + |a_B|), and it reads G a rather than a. Noise
    // enters a calibration residue twice over, as it does a first residue, and is averaged 2^k times.
    noise_ratio = 5.0 * 2.0 * noise_v / 0.8 * $sqrt(2.0 / 2.0 ** k);
    ratio_tolerance_a = 2.0 * $abs(ratio_a) * ($abs(ratio_a) + $abs(ratio_b)) + 2.0 ** -13
                      + $abs(1.0 - gain_a) * $abs(ratio_a) + noise_ratio;
    ratio_tolerance_b = 2.0 * $abs(ratio_b) * ($abs(ratio_a) + $abs(ratio_b)) + 2.0 ** -13
                      + $abs(1.0 - gain_b) * $abs(ratio_b) + noise_ratio;
    true_offset = (2.0 / 3.0 * offset_a + 1.0 / 3.0 * offset_b) / 0.8;
    offset_tolerance = (0.25 + 5.0 * noise_v / 0.0015625 / $sqrt(2.0 ** k)) / 512.0;

    $display("%s: a_a %.7f, reference %.7f, model %.7f, margin %.7f", case_name, estimate_a, reference_a,
             ratio_a, ratio_tolerance_a - $abs(estimate_a - ratio_a));
    $display("%s: a_b %.7f, reference %.7f, model %.7f, margin %.7f", case_name, estimate_b, reference_b,
             ratio_b, ratio_tolerance_b - $abs(estimate_b - ratio_b));
    $display("%s: offset %.4f LSB, reference %.4f, model %.4f, margin %.4f LSB", case_name,
             estimate_offset * 512.0, reference_offset * 512.0, true_offset * 512.0,
             (offset_tolerance - $abs(estimate_offset - true_offset)) * 512.0);

    if ($abs(estimate_a - reference_a) > 1.5 / UNIT)
      fail("a_a differs from the reference");
    if ($abs(estimate_b - reference_b) > 1.5 / UNIT)
      fail("a_b differs from the reference");
    if ($abs(estimate_offset - reference_offset) > 1.0 / 524288.0)
      fail("offset differs from the reference");
    if ($abs(estimate_a - ratio_a) > ratio_tolerance_a)
      fail("a_a far from stage A's ratio error");
    if ($abs(estimate_b - ratio_b) > ratio_tolerance_b)
      fail("a_b far from stage B's ratio error");
    if ($abs(estimate_offset - true_offset) > offset_tolerance)
      fail("offset far from the stage offsets");
  endtask

  // SEQUENCE
  // Rising edge 0 is the one that first samples cal_start high; edge numbers come from times,
  // because cal_busy and a_vin change on the very edges being counted. A calibration leaves IDLE
  // on edge 2 if ready is steady by then, and a restart clears the reference's records.
  localparam logic [2:0] IDLE = 3'd0, RUN = 3'd7;
  realtime edge_zero, busy_rise, busy_fall, first_vin, calibration_edge;
  integer  busy_rises = 0;
  integer  calibration_starts = 0;
  bit      counting = 1'b0;
  bit      restart_reference = 1'b0;

  always @(posedge clk) begin : leaving_idle
    logic [2:0] previous;
    previous = dut.step;
    #0.001;
    if (counting && previous == IDLE && dut.step != IDLE) begin
      calibration_edge = $realtime - 0.001;
      calibration_starts = calibration_starts + 1;
      if (restart_reference)
        reference.restart();
    end
  end

  always @(posedge clk)
    if (counting && edge_zero < 0.0 && cal_start === 1'b1)
      edge_zero = $realtime;

  always @(posedge cal_busy) begin
    busy_rise = $realtime;
    busy_rises = busy_rises + 1;
  end

  always @(negedge cal_busy) busy_fall = $realtime;

  always @(posedge a_vin)
    if (first_vin < 0.0)
      first_vin = $realtime;

  function automatic integer edge_number(input realtime t);
    return $rtoi((t - edge_zero) / PERIOD + 0.5);
  endfunction

  // The first rising edge that finds ready steady after a rise at t, which lies between edges
  function automatic integer steady_edge(input realtime t);
    return $rtoi($ceil((t - edge_zero) / PERIOD)) + STEADY_AFTER - 1;
  endfunction

  // avg_log2 is held for the one period of cal_start only, as the logic allows.
  task automatic begin_calibration(input integer averages);
    k = averages;
    reference.restart();
    next_input = 0;
    edge_zero = -1.0;
    busy_rise = -1.0;
    busy_fall = -1.0;
    first_vin = -1.0;
    busy_rises = 0;
    calibration_starts = 0;
    calibration_edge = -1.0;
    codes_seen = 0;
    conversions_seen = 0;
    unflagged = 0;
    started.delete();
    counting = 1'b1;
    @(negedge clk);
    cal_start = 1'b1;
    avg_log2 = averages;
    @(negedge clk);
    cal_start = 1'b0;
    avg_log2 = 4'(averages + 5);
  endtask

  // Calibration length as the logic defines it: busy from edge 2 to 2 + 35 * 2^k rising edges
  // after the edge that leaves IDLE, and the first normal conversion on the edge before that.
  task automatic finish_calibration(input integer leaving);
    integer limit;
    limit = 40 + leaving + 35 * 2 ** k;
    while (!(busy_fall > busy_rise && busy_rise > 0.0) && limit > 0) begin
      @(negedge clk);
      limit = limit - 1;
    end
    if (busy_rise < 0.0 || busy_fall < busy_rise) begin
      fail("calibration never finished");
      return;
    end
    #1;
    if (edge_number(busy_rise) != 2)
      fail($sformatf("cal_busy rose on edge %0d, not 2", edge_number(busy_rise)));
    if (calibration_edge < 0.0 || edge_number(calibration_edge) != leaving)
      fail($sformatf("the calibration left IDLE on edge %0d, not %0d", edge_number(calibration_edge), leaving));
    if (edge_number(busy_fall) - leaving != 2 + 35 * 2 ** k)
      fail($sformatf("cal_busy fell %0d rising edges after the calibration left IDLE, not %0d",
                     edge_number(busy_fall) - leaving, 2 + 35 * 2 ** k));
    $display("%s: k %0d, busy from edge %0d, calibration from edge %0d for %0d edges", case_name, k,
             edge_number(busy_rise), edge_number(calibration_edge), edge_number(busy_fall) - leaving);
    check_calibration();
  endtask

  task automatic finish_codes;
    integer limit;
    limit = 20 + 5 * input_count;
    while (conversions_seen < input_count && limit > 0) begin
      @(negedge clk);
      limit = limit - 1;
    end
    if (conversions_seen < input_count)
      fail($sformatf("%0d of %0d conversions", conversions_seen, input_count));
    if (first_vin < 0.0 || edge_number(first_vin) != edge_number(calibration_edge) + 1 + 35 * 2 ** k)
      fail($sformatf("first conversion on edge %0d, not %0d", edge_number(first_vin),
                     edge_number(calibration_edge) + 1 + 35 * 2 ** k));
    if (busy_rises != 1)
      fail($sformatf("cal_busy rose %0d times", busy_rises));
    $display("%s: %0d codes against the reference, %0d conversions unflagged, worst %0d LSB from the ideal code, margin %0d LSB",
             case_name, codes_seen, unflagged, worst_ideal,
             ideal_tolerance - (worst_ideal < 0 ? -worst_ideal : worst_ideal));
  endtask

  // TERMS HELD
  logic signed [31:0] saved_offset, saved_a, saved_b;
  integer saved_code [0:MAX_INPUTS-1];
  bit     holding = 1'b0;

  task automatic save_terms;
    saved_offset = offset;
    saved_a = ratio_error_a;
    saved_b = ratio_error_b;
  endtask

  function automatic bit terms_kept;
    return offset === saved_offset && ratio_error_a === saved_a && ratio_error_b === saved_b;
  endfunction

  always @(negedge clk)
    if (holding && (!terms_kept() || cal_busy !== 1'b0 || dut.step != RUN))
      fail($sformatf("calibration terms or state moved at %0t", $time));

  // CASES
  task automatic reset_logic;
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    started.delete();
    reference.restart();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // gain errors at the ends of the drawn core's range
  task automatic nominal_errors;
    gain_a = 0.99946;
    gain_b = 0.99991;
    ratio_a = 0.02;
    ratio_b = -0.015;
    offset_a = 3.2e-3;
    offset_b = -2.4e-3;
  endtask

  task automatic run_case;
    gain_a = 1.0;
    gain_b = 1.0;
    ratio_a = 0.0;
    ratio_b = 0.0;
    offset_a = 0.0;
    offset_b = 0.0;
    noise_v = 0.0;
    model.noise_on = 1'b0;
    model.seed = 20240611;

    if (case_name == "ideal") begin
      set_model(0.0);
      for (int c = 0; c < 1024; c += 93)
        add_input((c - 511.5) * 0.0015625, c);
      add_input(-0.0015625 * 0.5, 511);
      add_input(0.8 - 0.0015625 * 0.5, 1023);
      add_input(0.8, 1023);
      add_input(-0.8, 0);
      add_input(1.0, 1023);
      add_input(-1.0, 0);
      add_input(1.6, 1023);
      add_input(-1.6, 0);
      reset_logic();
      begin_calibration(0);
      finish_calibration(2);
      if (offset !== 0 || ratio_error_a !== 0 || ratio_error_b !== 0)
        fail("an ideal model calibrates to nonzero results");
      ideal_tolerance = 0;
      finish_codes();

    end else if (case_name == "calibration" || case_name == "calibration_swapped") begin
      if (case_name == "calibration")
        nominal_errors();
      else begin
        gain_a = 0.99991;
        gain_b = 0.99946;
        ratio_a = -0.015;
        ratio_b = 0.02;
        offset_a = -2.4e-3;
        offset_b = 3.2e-3;
      end
      set_model(case_name == "calibration" ? 0.032 : -0.032);
      add_spread();
      reset_logic();
      begin_calibration(0);
      finish_calibration(2);
      finish_codes();

    end else if (case_name == "averaging_1" || case_name == "averaging_2" || case_name == "averaging_3") begin
      nominal_errors();
      noise_v = 1.0e-4;
      model.noise_on = 1'b1;
      $display("%s: seed %0d", case_name, model.seed);
      set_model(0.032);
      add_spread();
      reset_logic();
      begin_calibration(case_name == "averaging_1" ? 1 : (case_name == "averaging_2" ? 2 : 3));
      finish_calibration(2);
      finish_codes();

    end else if (case_name == "offset_negative" || case_name == "offset_positive") begin
      offset_a = (case_name == "offset_negative") ? -6.0e-3 : 6.0e-3;
      set_model(0.0);
      if (case_name == "offset_negative") begin
        add_input(0.8, 1023);
        add_input(1.0, 1023);
        add_input(1.6, 1023);
      end else begin
        add_input(-0.8, 0);
        add_input(-1.0, 0);
        add_input(-1.6, 0);
      end
      add_input(0.0, NO_CODE);
      add_input(0.4, NO_CODE);
      add_input(-0.4, NO_CODE);
      reset_logic();
      begin_calibration(0);
      finish_calibration(2);
      finish_codes();

    end else if (case_name == "reset_in_calibration") begin
      // reset in stage B's offset step of a k = 2 calibration, then a clean one with k = 1
      nominal_errors();
      set_model(0.032);
      add_spread();
      reset_logic();
      begin_calibration(2);
      repeat (2 + 35 * 2 + 12) @(posedge clk);
      if (!cal_busy)
        fail("not calibrating where the reset is due");
      reset_logic();
      if (valid || cal_busy)
        fail("busy or valid after the reset");
      begin_calibration(1);
      finish_calibration(2);
      finish_codes();

    end else if (case_name == "start_while_busy") begin
      // A start is taken from idle only, and only reset brings the logic back to idle once it
      // has calibrated, so a start while calibrating or converting changes nothing.
      nominal_errors();
      set_model(0.032);
      add_spread();
      reset_logic();
      begin_calibration(1);
      repeat (10) @(negedge clk);
      avg_log2 = 4'd3;
      cal_start = 1'b1;
      @(negedge clk);
      cal_start = 1'b0;
      repeat (30) @(negedge clk);
      cal_start = 1'b1;
      repeat (3) @(negedge clk);
      cal_start = 1'b0;
      finish_calibration(2);
      repeat (12) @(negedge clk);
      cal_start = 1'b1;
      @(negedge clk);
      cal_start = 1'b0;
      finish_codes();
      if (cal_busy || dut.average_log2 != 1)
        fail("a start after calibration was taken");

    end else if (case_name == "ready_late") begin
      // A run with ready up, then cal_start with the generator powered down: the calibration
      // waits for ready and gives the same terms and codes.
      nominal_errors();
      set_model(0.032);
      add_spread();
      reset_logic();
      begin_calibration(1);
      finish_calibration(2);
      finish_codes();
      save_terms();
      for (int i = 0; i < input_count; i++)
        saved_code[i] = code_of[i];

      pd = 1'b1;
      reset_logic();
      begin_calibration(1);
      repeat (12) @(negedge clk);
      if (!cal_busy || calibration_starts != 0 || dut.step != 3'd0)
        fail("the calibration did not wait for ready");
      // idle holds both stages at the common mode with their decisions forced to 0
      if (!a_cal_off || !a_force_en || a_force_val || !b_cal_off || !b_force_en || b_force_val)
        fail("idle does not hold the stages in an offset conversion's first step");
      #(0.3 * PERIOD) pd = 1'b0;
      @(posedge ready);
      finish_calibration(steady_edge($realtime));
      finish_codes();
      if (!terms_kept())
        fail("the terms differ from those of the run with ready up");
      for (int i = 0; i < input_count; i++)
        if (code_of[i] != saved_code[i])
          fail($sformatf("conversion %0d code %0d, %0d with ready up", i, code_of[i], saved_code[i]));

    end else if (case_name == "pd_in_conversion") begin
      // pd 2.3 periods into conversion 2 for 7.5 periods: conversions 2 to 6 give no code, and
      // conversion 7 and later convert with the same terms
      nominal_errors();
      set_model(0.032);
      add_spread();
      reset_logic();
      begin_calibration(0);
      finish_calibration(2);
      save_terms();
      holding = 1'b1;
      wait (next_input == 3);
      #(2.3 * PERIOD) pd = 1'b1;
      #(7.5 * PERIOD) pd = 1'b0;
      finish_codes();
      holding = 1'b0;
      if (unflagged != 5)
        fail($sformatf("%0d conversions unflagged, not 5", unflagged));
      if (calibration_starts != 1)
        fail("the logic calibrated again");

    end else if (case_name == "pd_in_calibration") begin
      // pd from 0.3 of a period after rising edge 35, in stage B's offset step of a k = 1
      // calibration, to the falling edge after edge 38: the calibration is abandoned on edge 36
      // and starts again once ready is steady
      nominal_errors();
      set_model(0.032);
      add_spread();
      restart_reference = 1'b1;
      reset_logic();
      begin_calibration(1);
      wait (edge_zero > 0.0);
      #(edge_zero + 35.3 * PERIOD - $realtime) pd = 1'b1;
      repeat (2) @(negedge clk);
      if (dut.step != IDLE || !cal_busy)
        fail("the calibration was not abandoned on edge 36");
      #(2.0 * PERIOD) pd = 1'b0;
      @(posedge ready);
      finish_calibration(steady_edge($realtime));
      finish_codes();
      restart_reference = 1'b0;
      if (calibration_starts != 2)
        fail($sformatf("the calibration started %0d times, not twice", calibration_starts));

    end else
      fail("unknown case");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      case_name = "none";
    watching = 1'b0;
    #(PERIOD / 4.0) rst_n = 1'b0;
    #1 watching = 1'b1;
    wait (ready === 1'b1);
    run_case();
    $display("failures = %0d", failures + reference.problems);
    $finish;
  end

  // The cases above are bounded by cycle counts; this catches a bench that hangs regardless.
  initial begin
    #(PERIOD * 20000);
    fail("timeout");
    $display("failures = %0d", failures + reference.problems);
    $finish;
  end

endmodule
