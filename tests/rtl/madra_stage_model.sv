// Real-number model of the two converter stages and their comparators around the logic.
`timescale 1ns/1ps

module madra_stage_model (
    input  logic clk,
    input  logic a_vin,
    input  logic a_cal_off,
    input  logic a_cal_err,
    input  logic a_force_en,
    input  logic a_force_val,
    input  logic b_cal_off,
    input  logic b_cal_err,
    input  logic b_force_en,
    input  logic b_force_val,
    input  logic final_decision,
    output logic a_hi,
    output logic a_lo,
    output logic b_hi,
    output logic b_lo,
    output logic x_hi,
    output logic x_lo
);

  localparam int MAX_CONVERSIONS = 2048;
  localparam int UNSET = 99;

  // KINDS
  localparam int NORMAL = 0;
  localparam int A_OFF  = 1;
  localparam int A_ERR  = 2;
  localparam int B_OFF  = 3;
  localparam int B_ERR  = 4;
  localparam int OFFSET = 5;

  // SETTINGS (Vref units)
  real    vin = 0.0;
  real    error_a = 0.0;        // C2 = (1 + error) C1
  real    error_b = 0.0;
  real    offset_a = 0.0;       // at the stage output
  real    offset_b = 0.0;
  real    shift_hi_a = 0.0;     // comparator threshold errors
  real    shift_lo_a = 0.0;
  real    shift_hi_b = 0.0;
  real    shift_lo_b = 0.0;
  real    cal_dither = 0.0;     // peak, on calibration samples only
  bit     reload_b = 1'b1;      // B's normal latch also follows the extra strobe
  real    latch_delay = 2.0;    // ns
  real    control_read = 1.0;   // ns after the edge

  // RECORDS
  // Every sampled value carries the conversion it belongs to and the index of the decision
  // that will be taken on it, so the decisions are filed independently of the logic.
  integer decision [0:MAX_CONVERSIONS-1][1:15];
  integer kind [0:MAX_CONVERSIONS-1];
  real    input_value [0:MAX_CONVERSIONS-1];
  realtime sampled_at [0:MAX_CONVERSIONS-1];     // end of stage A's sampling phase
  realtime r10_from [0:MAX_CONVERSIONS-1];       // stage B amplifying r10 from here
  realtime r10_until [0:MAX_CONVERSIONS-1];      // to the extra strobe
  integer normal_id [0:MAX_CONVERSIONS-1];
  integer conversions = 0;
  integer normals = 0;
  bit     b_calibrated = 1'b0;
  integer dither_state = 20240611;

  // STAGE STATE
  real    a_c1 = 0.0, a_c2 = 0.0, a_out = 0.0;
  integer a_id = -1, a_index = 0, a_out_id = -1, a_out_index = 0;
  real    b_c1 = 0.0, b_c2 = 0.0, b_out = 0.0;
  integer b_id = -1, b_index = 0, b_out_id = -1, b_out_index = 0;
  bit     final_latched = 1'b0;

  initial begin
    {a_hi, a_lo, b_hi, b_lo, x_hi, x_lo} = 6'b010101;
  end

  function automatic integer decide(input real v, input real hi_threshold, input real lo_threshold);
    if (v > hi_threshold)
      return 1;
    if (v > lo_threshold)
      return 0;
    return -1;
  endfunction

  task automatic file_decision(input integer id, input integer index, input integer d);
    if (id >= 0 && index >= 1 && index <= 15)
      if (decision[id][index] == UNSET)
        decision[id][index] = d;
  endtask

  task automatic open_conversion(input integer conversion_kind, input real value, output integer id);
    id = conversions;
    conversions = conversions + 1;
    for (int j = 1; j <= 15; j++)
      decision[id][j] = UNSET;
    kind[id] = conversion_kind;
    input_value[id] = value;
    sampled_at[id] = $realtime;
    r10_from[id] = -1.0;
    r10_until[id] = -1.0;
    if (conversion_kind == NORMAL) begin
      normal_id[normals] = id;
      normals = normals + 1;
    end
  endtask

  task automatic draw_dither(output real value);
    dither_state = dither_state * 1103515245 + 12345;
    value = cal_dither * ((((dither_state >>> 8) & 32'hffff) / 32768.0) - 1.0);
  endtask

  // STAGE B: strobe and amplify at the rising edge
  // Each stage reads its controls a moment after its edge: the logic changes a stage's force pair
  // on the edge that starts its amplify phase, and the stage's switches follow only when that
  // phase begins, a few ns later.
  always @(posedge clk) begin : stage_b
    integer id, d, dac;
    real    n1, n2;
    #(control_read);
    final_latched = final_decision;

    if (b_cal_off || b_cal_err) begin
      open_conversion(b_cal_err ? B_ERR : B_OFF, 0.0, id);
      b_calibrated = 1'b1;
      draw_dither(n1);
      draw_dither(n2);
      b_c1 = (b_cal_err ? 1.0 : 0.0) + n1;
      b_c2 = n2;
      b_id = id;
      b_index = 1;
    end else begin
      b_c1 = a_out;
      b_c2 = a_out;
      b_id = a_out_id;
      b_index = a_out_index;
    end

    d = decide(a_out, 0.25 + shift_hi_b, -0.25 + shift_lo_b);
    if (!(b_cal_off || b_cal_err))
      file_decision(b_id, b_index, d);
    b_hi <= #(latch_delay) d == 1;
    b_lo <= #(latch_delay) d >= 0;

    dac = b_force_en ? (b_force_val ? 1 : 0) : d;
    if (b_force_en)
      file_decision(b_id, b_index, dac);
    b_out = b_c1 + (1.0 + error_b) * b_c2 - (1.0 + error_b) * dac + offset_b;
    b_out_id = b_id;
    b_out_index = b_index + 1;
    if (b_out_id >= 0 && b_out_index == 11)
      r10_from[b_out_id] = $realtime;
  end

  // STAGE A: extra strobe of B, then A's strobe and amplify at the falling edge
  always @(negedge clk) begin : stage_a
    integer id, d, dac, conversion_kind;
    real    n1, n2, stage_input;
    #(control_read);

    if (final_latched) begin
      d = decide(b_out, 0.25 + shift_hi_b, -0.25 + shift_lo_b);
      file_decision(b_out_id, b_out_index, d);
      if (b_out_id >= 0 && b_out_index == 11)
        r10_until[b_out_id] = $realtime;
      x_hi <= #(latch_delay) d == 1;
      x_lo <= #(latch_delay) d >= 0;
      if (reload_b) begin
        b_hi <= #(latch_delay) d == 1;
        b_lo <= #(latch_delay) d >= 0;
      end
    end

    stage_input = a_vin ? vin : b_out;
    if (a_cal_off || a_cal_err) begin
      conversion_kind = a_cal_err ? A_ERR : (b_calibrated ? OFFSET : A_OFF);
      open_conversion(conversion_kind, 0.0, id);
      draw_dither(n1);
      draw_dither(n2);
      a_c1 = (a_cal_err ? 1.0 : 0.0) + n1;
      a_c2 = n2;
      a_id = id;
      a_index = 1;
    end else if (a_vin) begin
      open_conversion(NORMAL, vin, id);
      a_c1 = vin;
      a_c2 = vin;
      a_id = id;
      a_index = 1;
    end else begin
      a_c1 = b_out;
      a_c2 = b_out;
      a_id = b_out_id;
      a_index = b_out_index;
    end

    d = decide(stage_input, 0.25 + shift_hi_a, -0.25 + shift_lo_a);
    if (!(a_cal_off || a_cal_err))
      file_decision(a_id, a_index, d);
    a_hi <= #(latch_delay) d == 1;
    a_lo <= #(latch_delay) d >= 0;

    dac = a_force_en ? (a_force_val ? 1 : 0) : d;
    if (a_force_en)
      file_decision(a_id, a_index, dac);
    a_out = a_c1 + (1.0 + error_a) * a_c2 - (1.0 + error_a) * dac + offset_a;
    a_out_id = a_id;
    a_out_index = a_index + 1;
  end

  // Records start again, for a testbench that resets the logic between cases.
  task automatic restart;
    conversions = 0;
    normals = 0;
    b_calibrated = 1'b0;
    a_id = -1;
    a_out_id = -1;
    b_id = -1;
    b_out_id = -1;
  endtask

  // REFERENCE
  function automatic integer missing(input integer id, input integer first, input integer last);
    integer count;
    count = 0;
    for (int j = first; j <= last; j++)
      if (decision[id][j] == UNSET)
        count = count + 1;
    return count;
  endfunction

  // Stage output of a calibration conversion, decisions 2 to 15 with binary weights
  function automatic real stage_output(input integer id);
    real sum;
    sum = 0.0;
    for (int j = 2; j <= 15; j++)
      sum = sum + decision[id][j] * 2.0 ** (1 - j);
    return sum;
  endfunction

  // W_j = 2^-j (1 + a_j/2 - (1/2) sum over i<j of a_i), stage A making the odd decisions
  function automatic real normal_weight(input integer j, input real ratio_a, input real ratio_b);
    real own, earlier;
    own = (j == 11) ? 0.0 : ((j % 2 == 1) ? ratio_a : ratio_b);
    earlier = 0.0;
    for (int i = 1; i < j; i++)
      earlier = earlier + ((i % 2 == 1) ? ratio_a : ratio_b);
    return 2.0 ** (-j) * (1.0 + own / 2.0 - earlier / 2.0);
  endfunction

  function automatic real normal_value(input integer id, input real ratio_a, input real ratio_b);
    real sum;
    sum = 0.0;
    for (int j = 1; j <= 11; j++)
      sum = sum + decision[id][j] * normal_weight(j, ratio_a, ratio_b);
    return sum;
  endfunction

  // a_X = (sum of offset readings - sum of error readings) / 2^k
  function automatic real expected_ratio(input integer offset_kind, input integer error_kind, input integer k);
    real sum;
    sum = 0.0;
    for (int id = 0; id < conversions; id++) begin
      if (kind[id] == offset_kind)
        sum = sum + stage_output(id);
      if (kind[id] == error_kind)
        sum = sum - stage_output(id);
    end
    return sum / 2.0 ** k;
  endfunction

  function automatic real expected_offset(input real ratio_a, input real ratio_b, input integer k);
    real sum;
    sum = 0.0;
    for (int id = 0; id < conversions; id++)
      if (kind[id] == OFFSET)
        sum = sum + normal_value(id, ratio_a, ratio_b);
    return sum / 2.0 ** k;
  endfunction

  function automatic integer count_kind(input integer conversion_kind);
    integer count;
    count = 0;
    for (int id = 0; id < conversions; id++)
      if (kind[id] == conversion_kind)
        count = count + 1;
    return count;
  endfunction

endmodule
