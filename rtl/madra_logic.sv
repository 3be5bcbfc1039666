// Sequencer, self-calibration and output coding of the MADRA cyclic converter.
module madra_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cal_start,
    input  logic [3:0]         avg_log2,
    input  logic               a_hi,
    input  logic               a_lo,
    input  logic               b_hi,
    input  logic               b_lo,
    input  logic               x_hi,
    input  logic               x_lo,
    input  logic               ready,           // bias generator started, asynchronous
    output logic               a_vin,
    output logic               a_cal_off,
    output logic               a_cal_err,
    output logic               a_force_en,
    output logic               a_force_val,
    output logic               b_cal_off,
    output logic               b_cal_err,
    output logic               b_force_en,
    output logic               b_force_val,
    output logic               final_decision,  // the clock generator's `final`, a keyword here
    output logic [9:0]         code,
    output logic               valid,           // high for one cycle with each new code
    output logic               cal_busy,
    output logic signed [31:0] offset,          // Vref, 24 fraction bits
    output logic signed [31:0] ratio_error_a,   // 24 fraction bits
    output logic signed [31:0] ratio_error_b    // 24 fraction bits
);

  // FIXED POINT
  // Normal results are kept in units of 2^-24 Vref and calibration sums in units of 2^-14 Vref,
  // which keeps 2^15 averaged calibration conversions inside the accumulators.
  localparam int FRAC = 24;
  localparam int CAL_FRAC = 14;
  localparam int WIDE = 36;
  localparam int LSB_SHIFT = FRAC - 9;
  localparam logic signed [31:0] ONE = 32'sd1 <<< FRAC;

  // STEPS
  // Counted from the rising edge that first samples cal_start high (edge 0), cal_busy rises on
  // edge 2. The calibration leaves IDLE on the first rising edge from edge 2 on that finds ready
  // steady (edge C, which is edge 2 when ready is already steady), and the first normal
  // conversion starts (samples vin) on edge C + 1 + 35 * 2^k.
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETUP  = 3'd1;
  localparam logic [2:0] A_OFF  = 3'd2;
  localparam logic [2:0] A_ERR  = 3'd3;
  localparam logic [2:0] B_OFF  = 3'd4;
  localparam logic [2:0] B_ERR  = 3'd5;
  localparam logic [2:0] OFFSET = 3'd6;
  localparam logic [2:0] RUN    = 3'd7;

  function automatic logic starts_in_a(input logic [2:0] s);
    return s == A_OFF || s == A_ERR || s == OFFSET || s == RUN;
  endfunction

  function automatic logic starts_in_b(input logic [2:0] s);
    return s == B_OFF || s == B_ERR;
  endfunction

  function automatic logic is_normal(input logic [2:0] s);
    return s == OFFSET || s == RUN;
  endfunction

  function automatic logic [2:0] slot_end(input logic [2:0] s);
    case (s)
      A_OFF, A_ERR:  return 3'd6;
      B_OFF, B_ERR:  return 3'd7;
      OFFSET, RUN:   return 3'd4;
      default:       return 3'd0;
    endcase
  endfunction

  function automatic logic signed [WIDE-1:0] signed_term(input logic hi, input logic lo, input logic negate,
                                                        input logic signed [WIDE-1:0] w);
    logic signed [WIDE-1:0] t;
    t = (hi ^ negate) ? w : -w;
    return (lo && !hi) ? '0 : t;
  endfunction

  function automatic logic [9:0] coded(input logic signed [WIDE-1:0] y);
    logic signed [WIDE-1:0] level;
    level = (y >>> LSB_SHIFT) + 512;
    if (level < 0)
      return 10'd0;
    if (level > 1023)
      return 10'd1023;
    return level[9:0];
  endfunction

  // RESET AND START SYNCHRONISERS
  // rst_n clears every flop at once and is released through two flops in each edge domain, so
  // no other flop leaves reset inside its recovery window. cal_start passes two rising-edge flops,
  // and the third rising edge after rst_n rises is the first that can sample it. avg_log2 must be
  // steady while cal_start rises, and it is sampled beside it.
  logic [1:0] rise_reset_sync, fall_reset_sync, start_sync;
  logic [3:0] average_sampled, average_seen;
  logic       rise_rst_n, fall_rst_n, start_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rise_reset_sync <= '0;
    else
      rise_reset_sync <= {rise_reset_sync[0], 1'b1};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      fall_reset_sync <= '0;
    else
      fall_reset_sync <= {fall_reset_sync[0], 1'b1};
  end

  assign rise_rst_n = rise_reset_sync[1];
  assign fall_rst_n = fall_reset_sync[1];

  always_ff @(posedge clk or negedge rise_rst_n) begin
    if (!rise_rst_n) begin
      start_sync <= '0;
      average_sampled <= '0;
      average_seen <= '0;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      average_sampled <= avg_log2;
      average_seen <= average_sampled;
    end
  end

  assign start_seen = start_sync[1];

  // READY SYNCHRONISER
  // ready falls at any time when the bias generator is powered down. Its two flops are cleared
  // while it is low, and the rest of the logic sees it only through ready_steady. ready must
  // stay high for READY_EDGES rising edges (1.6 us at 2.5 MHz, over ten times the 140 ns settling
  // allowance), so that the op-amps and their common-mode loops have left the unbiased state
  // after the generator's own current is near final.
  localparam int READY_EDGES = 4;
  localparam logic [2:0] CONVERSION_EDGES = 3'd6;  // from a conversion's start to its code

  logic [1:0] ready_sync;
  logic [READY_EDGES-1:0] ready_age;
  logic       ready_seen, ready_steady;

  always_ff @(posedge clk or negedge ready) begin
    if (!ready)
      ready_sync <= '0;
    else
      ready_sync <= {ready_sync[0], 1'b1};
  end

  assign ready_seen = ready_sync[1];

  always_ff @(posedge clk or negedge ready_seen) begin
    if (!ready_seen)
      ready_age <= '0;
    else
      ready_age <= {ready_age[READY_EDGES-2:0], 1'b1};
  end

  // ready_steady is taken on the falling edge, so the rising-edge logic reads a level that settled
  // half a period earlier. It is also the edge that strobes a conversion's last decision, so a
  // fall before that strobe reaches the edge that loads the code, even if the clock stops between.
  always_ff @(negedge clk or negedge fall_rst_n) begin
    if (!fall_rst_n)
      ready_steady <= 1'b0;
    else
      ready_steady <= ready_age[READY_EDGES-1];
  end

  // SEQUENCE STATE
  logic [2:0]  step;
  logic [15:0] rep;
  logic [2:0]  cycle;
  logic [3:0]  average_log2;
  logic [2:0]  steady_edges;

  logic        last_cycle;
  logic        last_rep;
  logic [2:0]  following_step;
  logic [15:0] following_rep;
  logic [2:0]  following_cycle;
  logic [2:0]  next_step;
  logic [15:0] next_rep;
  logic [2:0]  next_cycle;

  always_comb begin
    last_cycle = cycle == slot_end(step);
    last_rep = rep == (16'd1 << average_log2) - 16'd1;
    following_step = step;
    following_rep = rep;
    following_cycle = cycle + 3'd1;
    if (last_cycle) begin
      following_cycle = 3'd0;
      if (step == SETUP) begin
        following_step = A_OFF;
        following_rep = '0;
      end else if (step != IDLE && step != RUN) begin
        following_step = last_rep ? step + 3'd1 : step;
        following_rep = last_rep ? '0 : rep + 16'd1;
      end
    end
    next_step = following_step;
    next_rep = following_rep;
    next_cycle = following_cycle;

    // A calibration waits for ready, and one that loses it starts again from its first step,
    // because the conversions averaged so far may have been taken on unbiased stages.
    if (step == IDLE) begin
      if ((start_seen || cal_busy) && ready_steady)
        next_step = SETUP;
    end else if (cal_busy && !ready_steady) begin
      next_step = IDLE;
      next_rep = '0;
      next_cycle = '0;
    end
  end

  // A code is flagged valid only if every rising edge from its conversion's start to the one that
  // loads it found ready steady.
  logic conversion_ready;
  assign conversion_ready = ready_steady && steady_edges >= CONVERSION_EDGES;

  // A normal conversion samples vin in the cycle that begins on this rising edge.
  logic conversion_starts;
  assign conversion_starts = next_step == RUN && next_cycle == 3'd0;

  // DECISION TAGS
  // Each strobe is tagged when it fires with the decision index it makes and the step that owns it.
  // A tag marked first restarts the accumulator of its edge, and one marked close completes a result.
  logic       a_tag_valid, a_tag_first;
  logic [3:0] a_tag_index;
  logic [2:0] a_tag_owner;
  logic       b_tag_valid, b_tag_first, b_tag_close;
  logic [3:0] b_tag_index;
  logic [2:0] b_tag_owner;
  logic       x_tag_valid, x_tag_close;
  logic [3:0] x_tag_index;
  logic [2:0] x_tag_owner;

  logic       a_new_valid, a_new_first;
  logic [3:0] a_new_index;
  logic       b_new_valid, b_new_first, b_new_close;
  logic [3:0] b_new_index;
  logic       x_new_valid, x_new_close;
  logic [3:0] x_new_index;

  always_comb begin
    // A strobe at the coming falling edge, owned by the cycle about to start
    a_new_valid = 1'b0;
    a_new_index = {next_cycle, 1'b1};
    if (starts_in_a(next_step))
      a_new_valid = next_cycle != 3'd0 || next_step == RUN;
    else if (starts_in_b(next_step)) begin
      a_new_valid = next_cycle != 3'd0;
      a_new_index = {next_cycle, 1'b0};
    end
    a_new_first = (next_step == RUN && a_new_index == 4'd1)
               || ((next_step == A_OFF || next_step == OFFSET) && next_rep == '0 && a_new_index == 4'd3)
               || (next_step == B_OFF && next_rep == '0 && a_new_index == 4'd2);

    // B strobe at this rising edge, owned by the cycle that ends here
    b_new_valid = 1'b0;
    b_new_index = {cycle, 1'b0} + 4'd2;
    if (starts_in_a(step))
      b_new_valid = 1'b1;
    else if (starts_in_b(step)) begin
      b_new_valid = cycle != 3'd0;
      b_new_index = {cycle, 1'b1};
    end
    b_new_first = (step == RUN && b_new_index == 4'd2)
               || ((step == A_OFF || step == OFFSET) && rep == '0 && b_new_index == 4'd2)
               || (step == B_OFF && rep == '0 && b_new_index == 4'd3);
    b_new_close = step == B_ERR && last_rep && b_new_index == 4'd15;

    // Extra strobe at the coming falling edge, on the residue of the slot that ends here
    x_new_valid = starts_in_a(step) && last_cycle;
    x_new_index = {slot_end(step), 1'b0} + 4'd3;
    x_new_close = step == RUN || ((step == A_ERR || step == OFFSET) && last_rep);
  end

  // WEIGHTS
  // With s = (a_A + a_B)/2, decision j = 2m + 1 weighs 2^-j (1 + a_A/2 - m s), decision j = 2m
  // weighs 2^-j (1 + a_B - m s) and the final decision 2^-11 (1 - 5 s). Calibration conversions
  // use plain binary weights at the stage output.
  logic signed [31:0] half_sum, half_sum_3, half_sum_5, base_odd, base_even, weight_last;
  logic signed [31:0] a_spent, b_spent, a_normal_weight, b_normal_weight;
  logic signed [WIDE-1:0] a_weight, b_weight, x_weight;

  function automatic logic signed [31:0] spent(input logic [2:0] m, input logic signed [31:0] s1,
                                              input logic signed [31:0] s3, input logic signed [31:0] s5);
    case (m)
      3'd1:    return s1;
      3'd2:    return s1 <<< 1;
      3'd3:    return s3;
      3'd4:    return s1 <<< 2;
      3'd5:    return s5;
      default: return '0;
    endcase
  endfunction

  assign half_sum = (ratio_error_a + ratio_error_b) >>> 1;
  assign half_sum_3 = half_sum + (half_sum <<< 1);
  assign half_sum_5 = half_sum + (half_sum <<< 2);
  assign base_odd = ONE + (ratio_error_a >>> 1);
  assign base_even = ONE + ratio_error_b;
  assign weight_last = (ONE - half_sum_5) >>> 11;

  assign a_spent = spent(a_tag_index[3:1], half_sum, half_sum_3, half_sum_5);
  assign b_spent = spent(b_tag_index[3:1], half_sum, half_sum_3, half_sum_5);
  assign a_normal_weight = (base_odd - a_spent) >>> a_tag_index;
  assign b_normal_weight = (base_even - b_spent) >>> b_tag_index;
  assign a_weight = is_normal(a_tag_owner) ? WIDE'(a_normal_weight) : WIDE'(1) <<< (4'd15 - a_tag_index);
  assign b_weight = is_normal(b_tag_owner) ? WIDE'(b_normal_weight) : WIDE'(1) <<< (4'd15 - b_tag_index);
  assign x_weight = is_normal(x_tag_owner) ? WIDE'(weight_last) : WIDE'(1);

  // ACCUMULATION
  logic signed [WIDE-1:0] acc_rise, acc_fall;
  logic signed [WIDE-1:0] a_term, b_term, x_term;
  logic signed [WIDE-1:0] rise_partial, rise_total, fall_partial, fall_total;
  logic signed [WIDE-1:0] offset_wide, result;
  logic signed [WIDE+9:0] rise_scaled, fall_scaled;

  assign a_term = a_tag_valid ? signed_term(a_hi, a_lo, a_tag_owner == A_ERR || a_tag_owner == B_ERR, a_weight) : '0;
  assign b_term = b_tag_valid ? signed_term(b_hi, b_lo, b_tag_owner == A_ERR || b_tag_owner == B_ERR, b_weight) : '0;
  assign x_term = x_tag_valid ? signed_term(x_hi, x_lo, x_tag_owner == A_ERR, x_weight) : '0;
  assign rise_partial = acc_rise + x_term;
  assign rise_total = rise_partial + acc_fall;
  assign fall_partial = acc_fall + b_term;
  assign fall_total = fall_partial + acc_rise;
  assign offset_wide = offset;
  assign result = rise_total - offset_wide;  // a code before its floor, also read by the co-simulation log

  // Calibration sums move to 24 fraction bits before the average is taken.
  assign rise_scaled = is_normal(x_tag_owner) ? (WIDE+10)'(rise_total) : (WIDE+10)'(rise_total) <<< (FRAC - CAL_FRAC);
  assign fall_scaled = (WIDE+10)'(fall_total) <<< (FRAC - CAL_FRAC);

  // RISING EDGE
  always_ff @(posedge clk or negedge rise_rst_n) begin
    if (!rise_rst_n) begin
      step <= IDLE;
      rep <= '0;
      cycle <= '0;
      average_log2 <= '0;
      steady_edges <= '0;
      cal_busy <= 1'b0;
      a_vin <= 1'b0;
      a_cal_off <= 1'b0;
      a_cal_err <= 1'b0;
      b_force_en <= 1'b0;
      b_force_val <= 1'b0;
      a_tag_valid <= 1'b0;
      a_tag_first <= 1'b0;
      a_tag_index <= '0;
      a_tag_owner <= IDLE;
      b_tag_valid <= 1'b0;
      b_tag_first <= 1'b0;
      b_tag_close <= 1'b0;
      b_tag_index <= '0;
      b_tag_owner <= IDLE;
      x_tag_valid <= 1'b0;
      x_tag_close <= 1'b0;
      x_tag_index <= '0;
      x_tag_owner <= IDLE;
      acc_rise <= '0;
      code <= '0;
      valid <= 1'b0;
      offset <= '0;
      ratio_error_a <= '0;
    end else begin
      // sequence
      step <= next_step;
      rep <= next_rep;
      cycle <= next_cycle;
      if (!ready_steady)
        steady_edges <= '0;
      else if (steady_edges != 3'd7)
        steady_edges <= steady_edges + 3'd1;

      // calibration requested from idle only
      if (step == IDLE && start_seen && !cal_busy) begin
        average_log2 <= average_seen;
        cal_busy <= 1'b1;
      end

      // stage A sampling, stage B force
      // Each control changes on the edge half a period away from the top-plate edge of the phase
      // it last served, and settles in the non-overlap gap before the phase it serves next.
      // Idle holds both stages in an offset conversion's first step (the common mode sampled,
      // the decision forced to 0). Idle stages left to pass residues back and forth ran to a
      // rail at ff_hot, and the first offset conversion after it read -5.2 mV where one from
      // reset read -1.4 mV, which moved a_A by 5e-3.
      a_vin <= conversion_starts;
      a_cal_off <= ((next_step == A_OFF || next_step == OFFSET) && next_cycle == 3'd0) || next_step == IDLE;
      a_cal_err <= next_step == A_ERR && next_cycle == 3'd0;
      b_force_en <= (starts_in_b(step) && cycle == 3'd0) || step == IDLE;
      b_force_val <= step == B_ERR && cycle == 3'd0;

      // tags
      a_tag_valid <= a_new_valid;
      a_tag_first <= a_new_valid && a_new_first;
      a_tag_index <= a_new_index;
      a_tag_owner <= next_step;
      b_tag_valid <= b_new_valid;
      b_tag_first <= b_new_valid && b_new_first;
      b_tag_close <= b_new_valid && b_new_close;
      b_tag_index <= b_new_index;
      b_tag_owner <= step;
      x_tag_valid <= x_new_valid;
      x_tag_close <= x_new_valid && x_new_close;
      x_tag_index <= x_new_index;
      x_tag_owner <= step;

      // capture A and extra decisions
      // A result that closes after its calibration was abandoned is dropped.
      acc_rise <= a_tag_first ? a_term : rise_partial + a_term;
      valid <= 1'b0;
      if (x_tag_close && step != IDLE) begin
        case (x_tag_owner)
          RUN:
            if (conversion_ready) begin
              code <= coded(result);
              valid <= 1'b1;
            end
          OFFSET:
            if (ready_steady) begin
              offset <= 32'(rise_scaled >>> average_log2);
              cal_busy <= 1'b0;
            end
          A_ERR: ratio_error_a <= 32'(rise_scaled >>> average_log2);
          default: ;
        endcase
      end
    end
  end

  // FALLING EDGE
  always_ff @(negedge clk or negedge fall_rst_n) begin
    if (!fall_rst_n) begin
      a_force_en <= 1'b0;
      a_force_val <= 1'b0;
      b_cal_off <= 1'b0;
      b_cal_err <= 1'b0;
      final_decision <= 1'b0;
      acc_fall <= '0;
      ratio_error_b <= '0;
    end else begin
      // stage A force, stage B sampling
      a_force_en <= (starts_in_a(step) && step != RUN && cycle == 3'd0) || step == IDLE;
      a_force_val <= step == A_ERR && cycle == 3'd0;
      b_cal_off <= (step == B_OFF && cycle == 3'd0) || step == IDLE;
      b_cal_err <= step == B_ERR && cycle == 3'd0;
      final_decision <= starts_in_a(step) && last_cycle;

      // capture B decisions
      acc_fall <= b_tag_first ? b_term : fall_partial;
      if (b_tag_close && step != IDLE)
        ratio_error_b <= 32'(fall_scaled >>> average_log2);
    end
  end

endmodule
