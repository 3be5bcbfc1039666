// Harness that runs the converter model behind the calibration logic and logs its codes.
`timescale 1ns/1ps

module madra_model_harness;

  localparam real PERIOD = 400.0;        // 2.5 MHz
  localparam int  SPARE_CYCLES = 40;     // beyond the expected length, before the run is abandoned

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  madra_logic calibration (.*);

  madra_model model (
      .clk, .vin, .a_vin, .a_cal_off, .a_cal_err, .a_force_en, .a_force_val,
      .b_cal_off, .b_cal_err, .b_force_en, .b_force_val, .final_decision, .pd,
      .a_hi, .a_lo, .b_hi, .b_lo, .x_hi, .x_lo, .ready);

  always #(PERIOD / 2.0) clk = ~clk;

  // SETTINGS
  string  parameter_path, input_path, output_path;
  integer averages_log2, noise, seed;
  real    inputs [$];

  task automatic read_settings;
    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("inputs=%s", input_path))
      $fatal(1, "no +inputs=FILE");
    if (!$value$plusargs("out=%s", output_path))
      $fatal(1, "no +out=FILE");
    if (!$value$plusargs("avg_log2=%d", averages_log2) || averages_log2 < 0 || averages_log2 > 15)
      $fatal(1, "no +avg_log2=K with K from 0 to 15");
    if (!$value$plusargs("noise=%d", noise) || (noise != 0 && noise != 1))
      $fatal(1, "no +noise=0 or +noise=1");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "no +seed=N");
  endtask

  // A line holds a name and a finite number, and every name must appear exactly once. The names
  // seen are kept here, because a queue local to an automatic task crashes Icarus 13.
  string given [$];

  task automatic read_parameters;
    integer file, line_number;
    string  line, name, rest;
    real    value;
    bit     known;
    file = $fopen(parameter_path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %s", parameter_path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number = line_number + 1;
      if ($sscanf(line, "%s", name) != 1)
        continue;
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2 || value != value || value > 1.0e30 || value < -1.0e30)
        $fatal(1, "%s:%0d: not a name and a finite number", parameter_path, line_number);
      foreach (given[i])
        if (given[i] == name)
          $fatal(1, "%s:%0d: %s given twice", parameter_path, line_number, name);
      model.set_parameter(name, value, known);
      if (!known)
        $fatal(1, "%s:%0d: unknown parameter %s", parameter_path, line_number, name);
      given.push_back(name);
    end
    $fclose(file);
    if (given.size() != model.PARAMETER_COUNT)
      $fatal(1, "%s gives %0d of the %0d parameters", parameter_path, given.size(), model.PARAMETER_COUNT);
  endtask

  task automatic read_inputs;
    integer file, line_number;
    string  line, rest;
    real    value;
    file = $fopen(input_path, "r");
    if (file == 0)
      $fatal(1, "cannot open the input file %s", input_path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number = line_number + 1;
      if ($sscanf(line, "%s", rest) != 1)
        continue;
      if ($sscanf(line, "%f %s", value, rest) != 1 || value != value || value > 1.0e30 || value < -1.0e30)
        $fatal(1, "%s:%0d: not a finite number", input_path, line_number);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "%s holds no input", input_path);
  endtask

  // INPUT
  // a_vin rises on the edge that opens the sampling phase, and stage A samples at its end.
  integer next_input = 0;

  always @(posedge a_vin) begin
    vin = next_input < inputs.size() ? inputs[next_input] : 0.0;
    next_input = next_input + 1;
  end

  // LOG
  // The lines are those of the co-simulation's log. A code carries the logic's sum before its
  // floor, read as the edge that loads the code arrives, and the decisions the model took.
  // Unknown bits are found through the reduction XOR, because $isunknown of Icarus 13 reports
  // some known concatenations as unknown.
  integer log_file = 0;
  integer codes = 0;
  integer normal_ids [$];
  real    unquantized;

  always @(model.closed)
    if (model.kind_of(model.closed_id) == model.NORMAL)
      normal_ids.push_back(model.closed_id);

  always @(posedge clk)
    unquantized = 512.0 + calibration.result / 32768.0;

  task automatic log_code;
    integer id, d;
    if ((^code) === 1'bx)
      $fatal(1, "unknown code at %0t", $time);
    if (normal_ids.size() == 0)
      $fatal(1, "a code at %0t without a closed conversion", $time);
    id = normal_ids.pop_front();
    if (!model.holds(id))
      $fatal(1, "the record of conversion %0d is gone at %0t", id, $time);
    if (codes < inputs.size() && model.input_of(id) != inputs[codes])
      $fatal(1, "code %0d belongs to input %g, not %g", codes, model.input_of(id), inputs[codes]);
    $fwrite(log_file, "code %0.3f %0d", $realtime, code);
    for (int j = 1; j <= 11; j++) begin
      d = model.decision_of(id, j);
      if (d == model.UNSET)
        $fatal(1, "conversion %0d lacks decision %0d", id, j);
      $fwrite(log_file, " %0d", d);
    end
    $fwrite(log_file, " unquantized %.6f\n", unquantized);
    codes = codes + 1;
  endtask

  always @(negedge clk) begin
    if (rst_n && (^{valid, cal_busy, a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off,
                    b_cal_err, b_force_en, b_force_val, final_decision}) === 1'bx)
      $fatal(1, "unknown control at %0t", $time);
    if (valid)
      log_code();
  end

  always @(posedge cal_busy)
    if (rst_n)
      $fwrite(log_file, "calibrate %0.3f\n", $realtime);

  // The file opens at time 0, so a change at time 0 may go unlogged.
  always @(calibration.ready_seen)
    if (log_file != 0 && (calibration.ready_seen === 1'b0 || calibration.ready_seen === 1'b1))
      $fwrite(log_file, "ready %0.3f %0d\n", $realtime, calibration.ready_seen);

  always @(negedge cal_busy)
    if (rst_n) begin
      if ((^{offset, ratio_error_a, ratio_error_b}) === 1'bx)
        $fatal(1, "unknown calibration result at %0t", $time);
      $fwrite(log_file, "cal a_a %.9f a_b %.9f offset_lsb %.6f\n", ratio_error_a / 16777216.0,
              ratio_error_b / 16777216.0, offset / 32768.0);
    end

  // RUN
  // rst_n is released on a falling edge once the model's ready is up, and cal_start is raised two
  // cycles later for one cycle, by when ready is steady, so the calibration starts with the request.
  // avg_log2 is steady from the start.
  initial begin
    integer cycles, limit;
    read_settings();
    read_inputs();
    read_parameters();
    model.noise_on = noise;
    model.seed = seed;
    avg_log2 = averages_log2;
    $display("seed = %0d", seed);
    log_file = $fopen(output_path, "w");
    if (log_file == 0)
      $fatal(1, "cannot write %s", output_path);

    wait (ready === 1'b1);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;

    limit = 3 + 35 * 2 ** averages_log2 + 5 * inputs.size() + SPARE_CYCLES;
    cycles = 0;
    while (codes < inputs.size() && cycles < limit) begin
      @(negedge clk);
      cycles = cycles + 1;
    end
    if (codes < inputs.size())
      $fatal(1, "%0d of %0d codes after %0d cycles", codes, inputs.size(), cycles);
    $fclose(log_file);
    $display("conversions = %0d", codes);
    $finish;
  end

endmodule
