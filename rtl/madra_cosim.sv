// Wrapper of the logic for ngspice's d_cosim, with a run log and a dump of its activity.
`timescale 1ps/1ps

// d_cosim maps the nodes of each bracket list onto a vector from the most significant bit down:
//   digital_in  [13] clk, [12] rst_n, [11] cal_start, [10:7] avg_log2[3:0], [6] a_hi, [5] a_lo,
//               [4] b_hi, [3] b_lo, [2] x_hi, [1] x_lo, [0] ready
//   digital_out [11] a_vin, [10] a_cal_off, [9] a_cal_err, [8] a_force_en, [7] a_force_val,
//               [6] b_cal_off, [5] b_cal_err, [4] b_force_en, [3] b_force_val, [2] final,
//               [1] valid, [0] cal_busy
module madra_cosim (
    input  logic [13:0] digital_in,
    output logic [11:0] digital_out
);

  logic        clk, rst_n, cal_start, ready;
  logic [3:0]  avg_log2;
  logic        a_hi, a_lo, b_hi, b_lo, x_hi, x_lo;
  logic        a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val;
  logic        b_cal_off, b_cal_err, b_force_en, b_force_val, final_decision;
  logic [9:0]  code;
  logic        valid, cal_busy;
  logic signed [31:0] offset, ratio_error_a, ratio_error_b;

  assign {clk, rst_n, cal_start, avg_log2, a_hi, a_lo, b_hi, b_lo, x_hi, x_lo, ready} = digital_in;
  assign digital_out = {a_vin, a_cal_off, a_cal_err, a_force_en, a_force_val, b_cal_off, b_cal_err,
                        b_force_en, b_force_val, final_decision, valid, cal_busy};

  madra_logic core (.*);

  // LOG
  // Decisions are filed by their place in the schedule: d_j is taken on the edge j half-cycles
  // after the conversion starts and captured one edge later, d11 from the extra latch. A code
  // belongs to the conversion whose d11 is captured on the edge that loads it, so conversions
  // that give no code are passed over. Each code also carries its unquantized level (code plus
  // fraction, in LSB), taken from the logic's sum as the edge that loads the code arrives,
  // because the sum moves on after that edge.
  localparam int COMPLETE = 12;        // half-cycles from a conversion's start to its code

  integer log_file;
  real    unquantized;
  integer decision [0:3][1:11];
  integer age [0:3];
  integer opened = 0;
  logic   ready_logged = 1'bx;

  initial begin
    log_file = $fopen("madra_logic.log", "w");
    $dumpfile("madra_logic.vcd");
    $dumpvars(0, core);
    for (int s = 0; s < 4; s++)
      age[s] = -1;
  end

  function automatic integer decision_value(input logic hi, input logic lo);
    return hi ? 1 : (lo ? 0 : -1);
  endfunction

  always @(posedge clk)
    unquantized = 512.0 + core.result / 32768.0;

  always @(clk) begin
    for (int s = 0; s < 4; s++) begin
      if (age[s] >= 0 && age[s] <= COMPLETE) begin
        age[s] = age[s] + 1;
        if (age[s] >= 2 && age[s] <= 10 && clk)
          decision[s][age[s] - 1] = decision_value(a_hi, a_lo);
        else if (age[s] >= 3 && age[s] <= 11 && !clk)
          decision[s][age[s] - 1] = decision_value(b_hi, b_lo);
        else if (age[s] == COMPLETE)
          decision[s][11] = decision_value(x_hi, x_lo);
      end
    end

    if (clk && core.conversion_starts && core.rise_rst_n && rst_n) begin
      age[opened % 4] = 0;
      opened = opened + 1;
      $fdisplay(log_file, "start %0.3f", $realtime / 1000.0);
      $fflush(log_file);
    end
  end

  always @(negedge rst_n)
    for (int s = 0; s < 4; s++)
      age[s] = -1;

  // A code without exactly one complete conversion is logged as an error line, which the log's
  // reader refuses.
  always @(posedge valid) begin
    integer found, complete;
    found = -1;
    complete = 0;
    for (int s = 0; s < 4; s++)
      if (age[s] == COMPLETE) begin
        found = s;
        complete = complete + 1;
      end
    if (complete != 1)
      $fdisplay(log_file, "error %0.3f code %0d with %0d complete conversions", $realtime / 1000.0, code,
                complete);
    else begin
      $fwrite(log_file, "code %0.3f %0d", $realtime / 1000.0, code);
      for (int j = 1; j <= 11; j++)
        $fwrite(log_file, " %0d", decision[found][j]);
      $fwrite(log_file, " unquantized %.6f\n", unquantized);
      age[found] = -1;
    end
    $fflush(log_file);
  end

  always @(posedge cal_busy) begin
    if (rst_n) begin
      $fdisplay(log_file, "calibrate %0.3f", $realtime / 1000.0);
      $fflush(log_file);
    end
  end

  always @(core.ready_seen) begin
    if ((core.ready_seen === 1'b0 || core.ready_seen === 1'b1) && core.ready_seen !== ready_logged) begin
      ready_logged = core.ready_seen;
      $fdisplay(log_file, "ready %0.3f %0d", $realtime / 1000.0, ready_logged);
      $fflush(log_file);
    end
  end

  always @(negedge cal_busy) begin
    if (rst_n) begin
      $fdisplay(log_file, "cal a_a %.8f a_b %.8f offset_lsb %.4f", ratio_error_a / 16777216.0,
                ratio_error_b / 16777216.0, offset / 32768.0);
      $fflush(log_file);
      $dumpflush;
    end
  end

endmodule
