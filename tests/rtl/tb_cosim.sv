// The co-simulation wrapper around the stage model, driven like the conversion bench drives it.
`timescale 1ns/1ps

module tb_cosim;

  localparam int MAX_STEPS = 64;

  // BENCH CONTROLS (ns, and stage model settings in Vref)
  real    period = 400.0;
  real    clock_delay = 0.0;     // first rising edge
  real    release_at = 100.0;
  real    start_at = 100.0;
  real    stop_at = 40000.0;
  integer k = 0;
  string  inputs_path;
  real    step_time [0:MAX_STEPS-1];
  real    step_value [0:MAX_STEPS-1];
  integer steps = 0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic [3:0] avg_log2 = 4'd0;
  logic       a_hi, a_lo, b_hi, b_lo, x_hi, x_lo;
  logic       a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic       b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision, valid, cal_busy;

  madra_cosim wrapper (
      .digital_in({clk, rst_n, cal_start, avg_log2, a_hi, a_lo, b_hi, b_lo, x_hi, x_lo}),
      .digital_out({a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err,
                    b_force_en, b_force_val, final_decision, valid, cal_busy}));

  madra_stage_model model (
      .clk, .a_vin, .a_cal_off, .a_cal_err, .a_force_en, .a_force_val,
      .b_cal_off, .b_cal_err, .b_force_en, .b_force_val, .final_decision,
      .a_hi, .a_lo, .b_hi, .b_lo, .x_hi, .x_lo);

  // SETTINGS
  task automatic configure;
    integer file, count;
    real    time_value, value;
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("clock_delay=%f", clock_delay));
    void'($value$plusargs("release=%f", release_at));
    void'($value$plusargs("start=%f", start_at));
    void'($value$plusargs("stop=%f", stop_at));
    void'($value$plusargs("k=%d", k));
    void'($value$plusargs("error_a=%f", model.error_a));
    void'($value$plusargs("error_b=%f", model.error_b));
    void'($value$plusargs("offset_a=%f", model.offset_a));
    void'($value$plusargs("offset_b=%f", model.offset_b));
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

  // INPUT
  initial begin
    #0.002;
    for (int n = 0; n < steps; n++) begin
      if (step_time[n] > $realtime)
        #(step_time[n] - $realtime);
      model.vin = step_value[n];
    end
  end

  // RECORDS
  initial begin
    #0.002;
    #(stop_at - $realtime);
    for (int n = 0; n < model.normals; n++)
      $display("conversion %0d sampled %.3f r10 %.3f %.3f", n, model.sampled_at[model.normal_id[n]],
               model.r10_from[model.normal_id[n]], model.r10_until[model.normal_id[n]]);
    $display("conversions = %0d", model.normals);
    $finish;
  end

endmodule
