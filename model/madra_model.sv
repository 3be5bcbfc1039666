// Real-number model of the converter's analog part, two stages switched by the logic's controls.
`timescale 1ns/1ps

module madra_model (
    input  logic clk,
    input  real  vin,                 // differential input (V)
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
    input  logic pd,                  // bias generator powered down
    output logic a_hi,
    output logic a_lo,
    output logic b_hi,
    output logic b_lo,
    output logic x_hi,
    output logic x_lo,
    output logic ready                // bias generator started
);

  // Each stage acts this long after the edge that ends its sampling phase. The logic changes a
  // stage's force pair on that same edge, and the DAC follows only as the amplify phase begins.
  localparam real CONTROL_DELAY = 1.0;  // ns

  // SETTINGS
  localparam int PARAMETER_COUNT = 14;

  real    vref = 0.8;
  real    noise_v = 0.0;                // input-referred, V rms
  real    wake_ns = 2000.0;             // from pd falling, or from power-up, to ready
  bit     noise_on = 1'b0;
  integer seed = 1;

  logic a_x_hi, a_x_lo;                 // stage A's final-decision pair is not used

  madra_model_stage stage_a (.hi(a_hi), .lo(a_lo), .x_hi(a_x_hi), .x_lo(a_x_lo));
  madra_model_stage stage_b (.hi(b_hi), .lo(b_lo), .x_hi(x_hi), .x_lo(x_lo));

  // Names and units are those of the parameter file (SI units, differential volts).
  task automatic set_parameter(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "vref") begin
      vref = value;
      stage_a.vref = value;
      stage_b.vref = value;
    end else if (name == "gain_a")
      stage_a.gain = value;
    else if (name == "gain_b")
      stage_b.gain = value;
    else if (name == "ratio_a")
      stage_a.ratio = value;
    else if (name == "ratio_b")
      stage_b.ratio = value;
    else if (name == "offset_a")
      stage_a.offset = value;
    else if (name == "offset_b")
      stage_b.offset = value;
    else if (name == "comparator_hi_a")
      stage_a.comparator_hi = value;
    else if (name == "comparator_lo_a")
      stage_a.comparator_lo = value;
    else if (name == "comparator_hi_b")
      stage_b.comparator_hi = value;
    else if (name == "comparator_lo_b")
      stage_b.comparator_lo = value;
    else if (name == "comparator_hi_x")
      stage_b.comparator_hi_x = value;
    else if (name == "comparator_lo_x")
      stage_b.comparator_lo_x = value;
    else if (name == "noise_v")
      noise_v = value;
    else
      known = 1'b0;
  endtask

  // One draw for each conversion, added where its first stage samples
  function automatic real noise();
    if (!noise_on)
      return 0.0;
    return noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // BIAS
  // The stages lose their bias and their residues at once when pd rises, and get them back with
  // ready, wake_ns after pd falls. pd high at power-up keeps them unbiased until it falls.
  initial begin
    ready = 1'b0;
    forever begin
      if (pd !== 1'b0)
        @(negedge pd);
      fork : waking
        #(wake_ns) ready = 1'b1;
        @(posedge pd);
      join_any
      disable waking;
      if (ready)
        @(posedge pd);
      ready = 1'b0;
    end
  end

  always @(ready) begin
    stage_a.biased = ready;
    stage_b.biased = ready;
    if (!ready) begin
      stage_a.residue = 0.0;
      stage_b.residue = 0.0;
    end
  end

  // RECORDS
  // Every sample carries its conversion and the index of the decision taken on it. A normal
  // conversion has eleven decisions and a calibration conversion fifteen. A conversion closes at
  // its extra decision, or at its fifteenth, and takes no decision after that.
  localparam int RING = 8;
  localparam int UNSET = 2;
  localparam int NORMAL = 0, A_OFFSET = 1, A_ERROR = 2, B_OFFSET = 3, B_ERROR = 4;

  integer record_id [0:RING-1];
  integer kind [0:RING-1];
  real    input_v [0:RING-1];
  integer decision [0:RING-1][1:15];
  bit     is_open [0:RING-1];
  integer conversions = 0;
  integer closed_id = -1;
  event   closed;

  initial
    for (int s = 0; s < RING; s++)
      record_id[s] = -1;

  task automatic open_conversion(input integer conversion_kind, input real value, output integer id);
    integer s;
    id = conversions;
    s = id % RING;
    record_id[s] = id;
    kind[s] = conversion_kind;
    input_v[s] = value;
    is_open[s] = 1'b1;
    for (int j = 1; j <= 15; j++)
      decision[s][j] = UNSET;
    conversions = conversions + 1;
  endtask

  task automatic file_decision(input integer id, input integer index, input integer d, input bit extra);
    integer s;
    if (id < 0)
      return;
    s = id % RING;
    if (record_id[s] != id || !is_open[s] || index > (kind[s] == NORMAL ? 11 : 15))
      return;
    decision[s][index] = d;
    if (extra || index == 15) begin
      is_open[s] = 1'b0;
      closed_id = id;
      -> closed;
    end
  endtask

  function automatic bit holds(input integer id);
    return id >= 0 && record_id[id % RING] == id;
  endfunction

  function automatic integer kind_of(input integer id);
    return kind[id % RING];
  endfunction

  function automatic real input_of(input integer id);
    return input_v[id % RING];
  endfunction

  function automatic integer decision_of(input integer id, input integer index);
    return decision[id % RING][index];
  endfunction

  // STAGE A
  // Samples vin, the calibration levels or stage B's output in phase 1 and amplifies in phase 2.
  integer a_out_id = -1, a_out_index = 0;
  integer b_out_id = -1, b_out_index = 0;
  bit     final_q = 1'b0;

  always @(negedge clk) begin : phase_1_end
    integer id, index, d;
    real    v1, v2, n;
    #(CONTROL_DELAY);

    // final decision, B's comparators turned to B's own output
    if (final_q) begin
      stage_b.strobe_own_output(d);
      file_decision(b_out_id, b_out_index, d, 1'b1);
    end

    // C1 samples vref (error) or VCM (offset) and C2 samples VCM; the input switches stay open
    if (a_cal_off || a_cal_err) begin
      open_conversion(a_cal_err ? A_ERROR : A_OFFSET, 0.0, id);
      index = 1;
      n = noise();
      v1 = (a_cal_err ? vref : 0.0) + n;
      v2 = n;
    end else if (a_vin) begin
      open_conversion(NORMAL, vin, id);
      index = 1;
      v1 = vin + noise();
      v2 = v1;
    end else begin
      id = b_out_id;
      index = b_out_index;
      v1 = stage_b.residue;
      v2 = v1;
    end

    // comparators behind the input mux
    stage_a.strobe(a_vin ? v1 : stage_b.residue, d);
    if (a_force_en)
      d = a_force_val ? 1 : 0;
    file_decision(id, index, d, 1'b0);
    stage_a.amplify(v1, v2, d);
    a_out_id = id;
    a_out_index = index + 1;
  end

  // STAGE B
  // Samples stage A's output or the calibration levels in phase 2 and amplifies in phase 1.
  always @(posedge clk) begin : phase_2_end
    integer id, index, d;
    real    v1, v2, n;
    #(CONTROL_DELAY);

    // the clock generator's flop that turns B's comparators for the coming falling edge
    final_q = final_decision;

    if (b_cal_off || b_cal_err) begin
      open_conversion(b_cal_err ? B_ERROR : B_OFFSET, 0.0, id);
      index = 1;
      n = noise();
      v1 = (b_cal_err ? vref : 0.0) + n;
      v2 = n;
    end else begin
      id = a_out_id;
      index = a_out_index;
      v1 = stage_a.residue;
      v2 = v1;
    end

    stage_b.strobe(stage_a.residue, d);
    if (b_force_en)
      d = b_force_val ? 1 : 0;
    file_decision(id, index, d, 1'b0);
    stage_b.amplify(v1, v2, d);
    b_out_id = id;
    b_out_index = index + 1;
  end

endmodule
