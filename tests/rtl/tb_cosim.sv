// The co-simulation wrapper around the converter model, driven like the conversion bench drives it.
`timescale 1ns/1ps

module tb_cosim;

  localparam int MAX_STEPS = 64;
  localparam int MAX_CONVERSIONS = 256;

  // BENCH CONTROLS (ns, and model settings in V)
  real    period = 400.0;
  real    clock_delay = 0.0;     // first rising edge
  real    clock_stop = -1.0;     // the clock stays low from the first falling edge after this, when given
  real    clock_restart = -1.0;  // first rising edge after the stop
  real    release_at = 100.0;
  real    start_at = 100.0;
  real    stop_at = 40000.0;
  real    ready_rise_at = 0.002;    // ready starts low, as the bias generator's does, and rises here
  real    ready_low_at = -1.0;      // ready low again from here to ready_high_at, when given
  real    ready_high_at = -1.0;
  integer k = 0;
  string  inputs_path;
  real    step_time [0:MAX_STEPS-1];
  real    step_value [0:MAX_STEPS-1];
  integer steps = 0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic [3:0] avg_log2 = 4'd0;
  real        vin = 0.0;
  logic       ready;
  logic       model_ready;
  logic       a_hi, a_lo, b_hi, b_lo, x_hi, x_lo;
  logic       a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic       b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision, valid, cal_busy;

  madra_cosim wrapper (
      .digital_in({clk, rst_n, cal_start, avg_log2, a_hi, a_lo, b_hi, b_lo, x_hi, x_lo, ready}),
      .digital_out({a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err,
                    b_force_en, b_force_val, final_decision, valid, cal_busy}));

  madra_model model (
      .clk, .vin, .a_vin, .a_cal_off, .a_cal_err, .a_force_en, .a_force_val,
      .b_cal_off, .b_cal_err, .b_force_en, .b_force_val, .final_decision, .pd(1'b0),
      .a_hi, .a_lo, .b_hi, .b_lo, .x_hi, .x_lo, .ready(model_ready));

  // SETTINGS
  // Every model parameter starts ideal and may be set by a plusarg of its own name.
  string model_names [0:13] = '{"vref", "gain_a", "gain_b", "ratio_a", "ratio_b", "offset_a", "offset_b",
                                "comparator_hi_a", "comparator_lo_a", "comparator_hi_b", "comparator_lo_b",
                                "comparator_hi_x", "comparator_lo_x", "noise_v"};
  real   model_values [0:13] = '{0.8, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

  task automatic configure;
    integer file;
    real    time_value, value;
    bit     known;
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("clock_delay=%f", clock_delay));
    void'($value$plusargs("clock_stop=%f", clock_stop));
    void'($value$plusargs("clock_restart=%f", clock_restart));
    void'($value$plusargs("release=%f", release_at));
    void'($value$plusargs("start=%f", start_at));
    void'($value$plusargs("stop=%f", stop_at));
    void'($value$plusargs("ready_rise=%f", ready_rise_at));
    void'($value$plusargs("ready_low=%f", ready_low_at));
    void'($value$plusargs("ready_high=%f", ready_high_at));
    void'($value$plusargs("k=%d", k));
    foreach (model_names[i]) begin
      value = model_values[i];
      void'($value$plusargs({model_names[i], "=%f"}, value));
      model.set_parameter(model_names[i], value, known);
      if (!known)
        $fatal(1, "the model has no parameter %s", model_names[i]);
    end
    if ($value$plusargs("inputs=%s", inputs_path)) begin
      file = $fopen(inputs_path, "r");
      if (file == 0)
        $fatal(1, "no input file %s", inputs_path);
      while (steps < MAX_STEPS && $fscanf(file, "%f %f", time_value, value) == 2) begin
        step_time[steps] = time_value;
        step_value[steps] = value;
        steps = steps + 1;
      end
      $fclose(file);
    end
    avg_log2 = k;
  endtask

  // SOURCES
  initial begin
    configure();
    #(clock_delay);
    forever begin
      clk = 1'b1;
      #(period / 2.0) clk = 1'b0;
      if (clock_stop > 0.0 && $realtime >= clock_stop) begin
        #(clock_restart - $realtime);
        clock_stop = -1.0;
      end else
        #(period / 2.0);
    end
  end

  initial begin
    #0.001 rst_n = 1'b0;
    #(release_at - $realtime) rst_n = 1'b1;
  end

  initial begin
    #0.002;
    #(start_at - $realtime) cal_start = 1'b1;
  end

  initial begin
    #0.001 ready = 1'b0;
    #0.001;
    #(ready_rise_at - $realtime) ready = 1'b1;
    if (ready_low_at > 0.0) begin
      #(ready_low_at - $realtime) ready = 1'b0;
      #(ready_high_at - $realtime) ready = 1'b1;
    end
  end

  // INPUT
  initial begin
    #0.002;
    for (int n = 0; n < steps; n++) begin
      if (step_time[n] > $realtime)
        #(step_time[n] - $realtime);
      vin = step_value[n];
    end
  end

  // RECORDS
  // Each normal conversion's end of sampling, the stretch over which stage B amplifies its r10 up
  // to the extra strobe, and its decisions, taken from the model's own steps.
  integer  normals = 0;
  integer  normal_id [0:MAX_CONVERSIONS-1];
  realtime sampled_at [0:MAX_CONVERSIONS-1];
  realtime r10_from [0:MAX_CONVERSIONS-1];
  realtime r10_until [0:MAX_CONVERSIONS-1];
  string   decisions [0:MAX_CONVERSIONS-1];

  always @(model.conversions) begin
    if (model.conversions > MAX_CONVERSIONS)
      $fatal(1, "more than %0d conversions", MAX_CONVERSIONS);
    if (model.kind_of(model.conversions - 1) == model.NORMAL) begin
      normal_id[normals] = model.conversions - 1;
      normals = normals + 1;
    end
    sampled_at[model.conversions - 1] = $realtime;
    r10_from[model.conversions - 1] = -1.0;
    r10_until[model.conversions - 1] = -1.0;
  end

  always @(model.b_out_index)
    if (model.b_out_index == 11 && model.holds(model.b_out_id))
      r10_from[model.b_out_id] = $realtime;

  always @(model.closed) begin
    r10_until[model.closed_id] = $realtime;
    for (int n = 0; n < normals; n++)
      if (normal_id[n] == model.closed_id) begin
        decisions[n] = "";
        for (int j = 1; j <= 11; j++)
          decisions[n] = {decisions[n], $sformatf(" %0d", model.decision_of(model.closed_id, j))};
      end
  end

  initial begin
    #0.002;
    #(stop_at - $realtime);
    for (int n = 0; n < normals; n++)
      $display("conversion %0d sampled %.3f r10 %.3f %.3f decisions%s", n, sampled_at[normal_id[n]],
               r10_from[normal_id[n]], r10_until[normal_id[n]], decisions[n]);
    $display("conversions = %0d", normals);
    $finish;
  end

endmodule
