// Reset release, calibration start and ready at every phase of the clock, around the converter model.
`timescale 1ns/1ps

module tb_start;

  localparam real PERIOD = 400.0;
  localparam real FIRST_RISE = 200.0;     // clk starts low
  localparam real UNIT = 16777216.0;      // 2^24, fixed point of the logic's results
  localparam int  INPUTS = 6;
  localparam real VREF = 0.8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_start = 1'b0;
  logic [3:0]  avg_log2 = 4'd0;
  real         vin = 0.0;
  logic        ready = 1'b1;
  logic        model_ready;
  logic        a_hi, a_lo, b_hi, b_lo, x_hi, x_lo;
  logic        a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic        b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision;
  logic [9:0]  code;
  logic        valid, cal_busy;
  logic signed [31:0] offset, ratio_error_a, ratio_error_b;

  madra_logic dut (.*);

  madra_model model (
      .clk, .vin, .a_vin, .a_cal_off, .a_cal_err, .a_force_en, .a_force_val,
      .b_cal_off, .b_cal_err, .b_force_en, .b_force_val, .final_decision, .pd(1'b0),
      .a_hi, .a_lo, .b_hi, .b_lo, .x_hi, .x_lo, .ready(model_ready));

  madra_model_reference reference ();

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECKS
  string  group;
  string  label;
  integer failures = 0;
  integer case_failures = 0;
  integer cases = 0;

  task automatic fail(input string message);
    $display("FAIL %s: %s", label, message);
    failures = failures + 1;
    case_failures = case_failures + 1;
  endtask

  // Icarus 13 reports $isunknown true on known vectors wider than 64 bits, so an X is found
  // through the reduction XOR instead.
  function automatic bit outputs_unknown;
    return (^{a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err, b_force_en,
              b_force_val, final_decision, code, valid, cal_busy, offset, ratio_error_a,
              ratio_error_b}) === 1'bx;
  endfunction

  function automatic bit outputs_zero(input bit busy_allowed);
    return {a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err, b_force_en,
            b_force_val, final_decision, code, valid, cal_busy && !busy_allowed, offset, ratio_error_a,
            ratio_error_b} === '0;
  endfunction

  // In idle the four controls that hold the stages are checked on their own edges below.
  function automatic bit outputs_idle(input bit busy_allowed);
    return {a_vin, a_cal_err, a_force_val, b_cal_err, b_force_val, final_decision, code, valid,
            cal_busy && !busy_allowed, offset, ratio_error_a, ratio_error_b} === '0;
  endfunction

  // EDGE TIMES
  function automatic real rise_after(input real t);
    return FIRST_RISE + ($floor((t - FIRST_RISE) / PERIOD) + 1.0) * PERIOD;
  endfunction

  function automatic bit on_rise(input real t);
    real n;
    n = (t - FIRST_RISE) / PERIOD;
    return n == $floor(n);
  endfunction

  function automatic real phase(input real t);
    return t - FIRST_RISE - PERIOD * $floor((t - FIRST_RISE) / PERIOD);
  endfunction

  function automatic integer edge_number(input real t);
    return $rtoi((t - FIRST_RISE) / PERIOD + 0.5);
  endfunction

  // STATE INVARIANTS
  // A state that is part reset and part running shows as a step out of IDLE without cal_busy
  // or the requested average count, as counts past their step's end, or as a falling-edge
  // domain still in reset behind the rising-edge one. cal_busy in IDLE means a calibration that
  // waits for ready.
  localparam logic [2:0] IDLE = 3'd0, RUN = 3'd7;
  integer k = 0;
  bit     watching = 1'b0;

  always @(clk) begin
    #0.001;
    if (watching) begin
      if (outputs_unknown())
        fail($sformatf("unknown output at %0t", $realtime));
      if (dut.rise_reset_sync == 2'b10 || dut.fall_reset_sync == 2'b10)
        fail($sformatf("reset synchroniser out of order at %0t", $realtime));
      if (clk && dut.step == IDLE && (cal_busy && dut.ready_steady || dut.rep != 0 || dut.cycle != 0
                                      || !outputs_idle(1'b1)))
        fail($sformatf("idle logic not cleared at %0t", $realtime));
      if (clk && dut.step != IDLE && dut.step != RUN && (!cal_busy || dut.average_log2 != k))
        fail($sformatf("step %0d with cal_busy %b and %0d averages at %0t", dut.step, cal_busy,
                       dut.average_log2, $realtime));
      if (clk && (dut.cycle > dut.slot_end(dut.step) || dut.rep >= 2 ** dut.average_log2))
        fail($sformatf("cycle %0d and repetition %0d in step %0d at %0t", dut.cycle, dut.rep, dut.step,
                       $realtime));
      if (dut.step != IDLE && !dut.fall_rst_n)
        fail($sformatf("falling-edge logic still in reset at step %0d at %0t", dut.step, $realtime));
    end
  end

  // Idle holds both stages in an offset conversion's first step: each edge domain that was out
  // of reset before its edge sets its two controls high from the step they follow.
  logic [2:0] step_before_rise;
  bit         rise_live, fall_live;

  always @(posedge clk) begin
    step_before_rise = dut.step;
    rise_live = dut.rise_rst_n;
    #0.001;
    if (watching && rise_live && dut.rise_rst_n) begin
      if (dut.step == IDLE && !a_cal_off)
        fail($sformatf("a_cal_off low in idle at %0t", $realtime));
      if (step_before_rise == IDLE && (!b_force_en || b_force_val))
        fail($sformatf("stage B's decision not forced to 0 in idle at %0t", $realtime));
    end
  end

  always @(negedge clk) begin
    fall_live = dut.fall_rst_n;
    #0.001;
    if (watching && fall_live && dut.fall_rst_n && dut.step == IDLE
        && (!a_force_en || a_force_val || !b_cal_off))
      fail($sformatf("idle controls of the falling edge not set at %0t", $realtime));
  end

  always @(rst_n) begin
    #0.001;
    if (watching && outputs_unknown())
      fail($sformatf("unknown output at %0t", $realtime));
  end

  // INPUTS AND CODES (Vref)
  real    inputs [0:INPUTS-1] = '{0.93, -0.95, 0.41, -0.2499, 0.07, 0.5 + 1.0 / 4096.0};
  integer next_input = 0;
  integer codes_seen = 0;

  always @(posedge a_vin) begin
    vin = VREF * ((next_input < INPUTS) ? inputs[next_input] : 0.0);
    next_input = next_input + 1;
  end

  always @(negedge clk) begin
    if (watching && valid && cal_busy === 1'b0) begin
      check_code(codes_seen);
      codes_seen = codes_seen + 1;
    end
  end

  task automatic check_code(input integer n);
    integer id, low, high;
    real    level;
    id = reference.next_normal();
    if (id < 0) begin
      fail($sformatf("code %0d without a conversion", n));
      return;
    end
    level = reference.level(id, ratio_error_a / UNIT, ratio_error_b / UNIT, offset / UNIT);
    low = $floor(level - 1.0e-3);
    high = $floor(level + 1.0e-3);
    low = low < 0 ? 0 : (low > 1023 ? 1023 : low);
    high = high < 0 ? 0 : (high > 1023 ? 1023 : high);
    if (code != low && code != high)
      fail($sformatf("vin %f V code %0d, reference %0d", model.input_of(id), code, low));
  endtask

  task automatic check_calibration;
    real ratio_a, ratio_b, offset_value, true_offset;
    ratio_a = ratio_error_a / UNIT;
    ratio_b = ratio_error_b / UNIT;
    offset_value = offset / UNIT;
    true_offset = (2.0 / 3.0 * model.stage_a.offset + 1.0 / 3.0 * model.stage_b.offset) / VREF;

    for (int kind = 0; kind < reference.KINDS; kind++)
      if (reference.kind_count[kind] != 2 ** k)
        fail("wrong number of calibration conversions");
    if ((ratio_a - reference.ratio_error(reference.A_OFF, reference.A_ERR, k)) ** 2 > (1.5 / UNIT) ** 2)
      fail("a_a differs from the reference");
    if ((ratio_b - reference.ratio_error(reference.B_OFF, reference.B_ERR, k)) ** 2 > (1.5 / UNIT) ** 2)
      fail("a_b differs from the reference");
    if ((offset_value - reference.converter_offset(k, ratio_a, ratio_b)) ** 2 > (1.0 / 524288.0) ** 2)
      fail("offset differs from the reference");
    if ((ratio_a - model.stage_a.ratio) ** 2 > 2.0e-3 ** 2 || (ratio_b - model.stage_b.ratio) ** 2 > 2.0e-3 ** 2)
      fail("ratio errors far from the stage's");
    if ((offset_value - true_offset) ** 2 > (0.25 / 512.0) ** 2)
      fail("offset far from the stage offsets");
  endtask

  task automatic set(input string name, input real value);
    bit known;
    model.set_parameter(name, value, known);
    if (!known)
      fail($sformatf("the model has no parameter %s", name));
  endtask

  // ONE CASE
  // rst_n rises at release_at and cal_start at start_at; a start before the release is held high
  // through it. ready is low from the reset to ready_at, or high throughout when ready_at is
  // negative. Releases, starts and ready rises that land exactly on a rising edge may be taken by
  // that edge or the next, so either count is accepted there.
  localparam int STEADY_AFTER = 7;        // the rising edge after ready rises, counted 1, that finds it steady

  realtime busy_rise, busy_fall, first_vin, leave_time;
  integer  busy_rises = 0;

  always @(posedge clk) begin : leaving_idle
    logic [2:0] previous;
    previous = dut.step;
    #0.001;
    if (watching && previous == IDLE && dut.step != IDLE)
      leave_time = $realtime - 0.001;
  end

  always @(posedge cal_busy) begin
    busy_rise = $realtime;
    busy_rises = busy_rises + 1;
  end

  always @(negedge cal_busy) busy_fall = $realtime;

  // a_vin rises on the edge that starts the conversion, so it is read just after that edge
  always @(posedge clk) begin
    #1;
    if (watching && a_vin === 1'b1 && first_vin < 0.0)
      first_vin = $realtime - 1.0;
  end

  task automatic run_case(input real release_at, input real start_at, input real ready_at, input integer averages);
    real    earliest_sample, latest_sample, earliest_busy, latest_busy, earliest_leave, latest_leave, limit;
    integer busy_edges;

    label = $sformatf("%s case %0d k %0d release %.3f start %.3f ready %.3f", group, cases, averages,
                      phase(release_at), phase(start_at), ready_at < 0.0 ? -1.0 : phase(ready_at));
    case_failures = 0;
    k = averages;

    // asynchronous reset, a quarter period after an edge plus the case number in ps
    #(rise_after($realtime) + PERIOD / 4.0 + 0.001 * cases - $realtime);
    rst_n = 1'b0;
    if (ready_at >= 0.0)
      ready = 1'b0;
    #0.001;
    if (!outputs_zero(1'b0) || dut.step != IDLE || dut.start_sync != 0)
      fail("outputs not cleared as reset asserts");
    cal_start = 1'b0;
    repeat (3) @(posedge clk);
    reference.restart();
    next_input = 0;
    codes_seen = 0;
    busy_rise = -1.0;
    busy_fall = -1.0;
    busy_rises = 0;
    first_vin = -1.0;
    leave_time = -1.0;
    avg_log2 = averages;

    if (start_at < $realtime || release_at < $realtime || ready_at >= 0.0 && ready_at < $realtime)
      fail("case begins in the past");
    if (ready_at >= 0.0)
      fork
        #(ready_at - $realtime) ready = 1'b1;
      join_none
    if (start_at < release_at) begin
      #(start_at - $realtime) cal_start = 1'b1;
      #(release_at - $realtime) rst_n = 1'b1;
    end else begin
      #(release_at - $realtime) rst_n = 1'b1;
      #(start_at - $realtime) cal_start = 1'b1;
    end

    // the third rising edge after the release is the first to sample cal_start
    earliest_sample = (on_rise(release_at) ? release_at : rise_after(release_at)) + 2.0 * PERIOD;
    latest_sample = rise_after(release_at) + 2.0 * PERIOD;
    if (start_at > earliest_sample - PERIOD) begin
      earliest_sample = on_rise(start_at) ? start_at : rise_after(start_at);
      latest_sample = rise_after(start_at);
    end
    earliest_busy = earliest_sample + 2.0 * PERIOD;
    latest_busy = latest_sample + 2.0 * PERIOD;
    earliest_leave = earliest_busy;
    latest_leave = latest_busy;
    if (ready_at >= 0.0) begin
      earliest_leave = (on_rise(ready_at) ? ready_at : rise_after(ready_at)) + (STEADY_AFTER - 1) * PERIOD;
      latest_leave = rise_after(ready_at) + (STEADY_AFTER - 1) * PERIOD;
      earliest_leave = earliest_leave > earliest_busy ? earliest_leave : earliest_busy;
      latest_leave = latest_leave > latest_busy ? latest_leave : latest_busy;
    end

    // avg_log2 counts from the edge that samples cal_start, so it changes soon after
    #(latest_sample + PERIOD / 4.0 - $realtime);
    cal_start = 1'b0;
    avg_log2 = 4'(averages + 5);

    // calibration length
    limit = latest_leave + PERIOD * (8 + 35 * 2 ** k);
    while (!(busy_rise > 0.0 && busy_fall > busy_rise) && $realtime < limit)
      @(negedge clk);
    if (busy_rise < 0.0)
      fail("cal_busy never rose");
    else if (busy_rise < earliest_busy - 1.0 || busy_rise > latest_busy + 1.0)
      fail($sformatf("cal_busy rose on edge %0d, expected %0d to %0d", edge_number(busy_rise),
                     edge_number(earliest_busy), edge_number(latest_busy)));
    if (leave_time < 0.0)
      fail("the calibration never left IDLE");
    else if (leave_time < earliest_leave - 1.0 || leave_time > latest_leave + 1.0)
      fail($sformatf("the calibration left IDLE on edge %0d, expected %0d to %0d", edge_number(leave_time),
                     edge_number(earliest_leave), edge_number(latest_leave)));
    if (busy_fall < busy_rise)
      fail("cal_busy never fell");
    else begin
      busy_edges = edge_number(busy_fall) - edge_number(leave_time);
      if (busy_edges != 2 + 35 * 2 ** k)
        fail($sformatf("cal_busy high for %0d rising edges after leaving IDLE, expected %0d", busy_edges,
                       2 + 35 * 2 ** k));
      check_calibration();
    end

    // codes
    limit = $realtime + PERIOD * (5 * INPUTS + 10);
    while (codes_seen < INPUTS && $realtime < limit)
      @(negedge clk);
    if (codes_seen < INPUTS)
      fail($sformatf("%0d of %0d codes", codes_seen, INPUTS));
    if (busy_rises != 1)
      fail($sformatf("cal_busy rose %0d times", busy_rises));
    if (first_vin < 0.0 || leave_time > 0.0 && edge_number(first_vin) - edge_number(leave_time) != 1 + 35 * 2 ** k)
      fail($sformatf("first conversion on edge %0d", edge_number(first_vin)));

    $display("%s: busy on edge %0d, calibration on edge %0d for %0d edges, %0d codes, %s", label,
             edge_number(busy_rise), edge_number(leave_time), edge_number(busy_fall) - edge_number(leave_time),
             codes_seen, case_failures ? "FAIL" : "ok");
    cases = cases + 1;
  endtask

  // CASES
  // Offsets around an edge are in ns; 0.05 is 50 ps.
  real near [0:4] = '{-0.05, -0.001, 0.0, 0.001, 0.05};

  initial begin
    real base, sample;
    integer averages;

    set("vref", VREF);
    set("gain_a", 1.0);
    set("gain_b", 1.0);
    set("ratio_a", 0.02);
    set("ratio_b", -0.015);
    set("offset_a", 3.2e-3);
    set("offset_b", -2.4e-3);
    set("comparator_hi_a", 0.032);
    set("comparator_lo_a", -0.024);
    set("comparator_hi_b", -0.04);
    set("comparator_lo_b", 0.016);
    set("comparator_hi_x", -0.04);
    set("comparator_lo_x", 0.016);
    set("noise_v", 0.0);

    if (!$value$plusargs("group=%s", group))
      group = "release";
    #1 rst_n = 1'b0;
    #1 watching = 1'b1;

    if (group == "release") begin
      // rst_n released around both edges and at sixteen phases, cal_start high through it
      for (int n = 0; n < 5; n++) begin
        base = rise_after($realtime) + 4.0 * PERIOD;
        run_case(base + near[n], base - PERIOD / 3.0, -1.0, n % 4);
        base = rise_after($realtime) + 4.0 * PERIOD + PERIOD / 2.0;
        run_case(base + near[n], base - PERIOD / 3.0, -1.0, (n + 1) % 4);
      end
      for (int n = 0; n < 16; n++) begin
        base = rise_after($realtime) + 4.0 * PERIOD;
        run_case(base + n * PERIOD / 16.0 + 0.0125, base - PERIOD / 3.0, -1.0, n % 4);
      end
    end else if (group == "start") begin
      // cal_start raised around both edges and at sixteen phases, from the release on
      for (int n = 0; n < 5; n++) begin
        base = rise_after($realtime) + 4.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, sample + near[n], -1.0, n % 4);
        base = rise_after($realtime) + 4.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, sample - PERIOD / 2.0 + near[n], -1.0, (n + 2) % 4);
      end
      for (int n = 0; n < 16; n++) begin
        base = rise_after($realtime) + 4.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, base + 0.001 + n * (sample + PERIOD - base) / 16.0, -1.0, (n + 3) % 4);
      end
    end else if (group == "ready") begin
      // cal_start taken on edge sample, and ready raised around the rising and falling edges four
      // periods later, around the last rising edge from which it is steady by the busy edge, and at
      // sixteen phases
      for (int n = 0; n < 5; n++) begin
        base = rise_after($realtime) + 6.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, base + PERIOD / 2.0, sample + 4.0 * PERIOD + near[n], n % 4);
        base = rise_after($realtime) + 6.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, base + PERIOD / 2.0, sample + 4.5 * PERIOD + near[n], (n + 1) % 4);
        base = rise_after($realtime) + 6.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, base + PERIOD / 2.0, sample - 4.0 * PERIOD + near[n], (n + 2) % 4);
      end
      for (int n = 0; n < 16; n++) begin
        base = rise_after($realtime) + 6.0 * PERIOD + PERIOD / 4.0;
        sample = rise_after(base) + 2.0 * PERIOD;
        run_case(base, base + PERIOD / 2.0, sample + 0.0125 + n * PERIOD / 16.0, (n + 3) % 4);
      end
    end else
      fail($sformatf("unknown group %s", group));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures + reference.problems);
    $finish;
  end

endmodule
