// Reference results of the logic from the decisions of the converter model named `model` beside it.
`timescale 1ns/1ps

module madra_model_reference;

  // Conversions are filed as the model closes them, from the latest restart on. An A-side offset
  // conversion after stage B's conversions is the converter's offset conversion.
  localparam int A_OFF = 0, A_ERR = 1, B_OFF = 2, B_ERR = 3, OFFSET = 4, KINDS = 5;

  integer problems = 0;
  integer first_id = 0;
  integer kind_count [0:KINDS-1];
  real    stage_sum [0:KINDS-1];        // stage outputs in Vref, decisions 2 to 15
  integer offset_decisions [1:11];      // decision sums of the converter's offset conversions
  bit     b_seen = 1'b0;
  integer normal_ids [$];

  task automatic problem(input string message);
    $display("FAIL reference: %s", message);
    problems = problems + 1;
  endtask

  task automatic restart;
    first_id = model.conversions;
    for (int kind = 0; kind < KINDS; kind++) begin
      kind_count[kind] = 0;
      stage_sum[kind] = 0.0;
    end
    for (int j = 1; j <= 11; j++)
      offset_decisions[j] = 0;
    b_seen = 1'b0;
    normal_ids.delete();
  endtask

  initial restart();

  task automatic file_conversion(input integer id);
    integer kind, last, forced;
    real    sum;
    if (id < first_id)
      return;
    case (model.kind_of(id))
      model.NORMAL: begin
        normal_ids.push_back(id);
        return;
      end
      model.A_OFFSET: kind = b_seen ? OFFSET : A_OFF;
      model.A_ERROR:  kind = A_ERR;
      model.B_OFFSET: kind = B_OFF;
      default:        kind = B_ERR;
    endcase
    if (kind == B_OFF || kind == B_ERR)
      b_seen = 1'b1;
    last = (kind == OFFSET) ? 11 : 15;
    forced = (kind == A_ERR || kind == B_ERR) ? 1 : 0;
    kind_count[kind] = kind_count[kind] + 1;
    for (int j = 1; j <= last; j++)
      if (model.decision_of(id, j) == model.UNSET) begin
        problem($sformatf("conversion %0d of kind %0d lacks decision %0d", id, kind, j));
        return;
      end
    if (model.decision_of(id, 1) != forced)
      problem($sformatf("conversion %0d of kind %0d has d1 = %0d, not the forced %0d", id, kind,
                        model.decision_of(id, 1), forced));
    if (kind == OFFSET)
      for (int j = 1; j <= 11; j++)
        offset_decisions[j] = offset_decisions[j] + model.decision_of(id, j);
    else begin
      sum = 0.0;
      for (int j = 2; j <= 15; j++)
        sum = sum + model.decision_of(id, j) * 2.0 ** (1 - j);
      stage_sum[kind] = stage_sum[kind] + sum;
    end
  endtask

  always @(model.closed) file_conversion(model.closed_id);

  // W_j = 2^-j (1 + a_j/2 - (1/2) sum over i<j of a_i), stage A making the odd decisions and the
  // final decision counting no ratio error of its own
  function automatic real weight(input integer j, input real estimate_a, input real estimate_b);
    real own, earlier;
    own = (j == 11) ? 0.0 : ((j % 2 == 1) ? estimate_a : estimate_b);
    earlier = 0.0;
    for (int i = 1; i < j; i++)
      earlier = earlier + ((i % 2 == 1) ? estimate_a : estimate_b);
    return 2.0 ** (-j) * (1.0 + own / 2.0 - earlier / 2.0);
  endfunction

  // a_X = (sum of offset readings - sum of error readings) / 2^k
  function automatic real ratio_error(input integer offset_kind, input integer error_kind, input integer k);
    return (stage_sum[offset_kind] - stage_sum[error_kind]) / 2.0 ** k;
  endfunction

  function automatic real converter_offset(input integer k, input real estimate_a, input real estimate_b);
    real sum;
    sum = 0.0;
    for (int j = 1; j <= 11; j++)
      sum = sum + offset_decisions[j] * weight(j, estimate_a, estimate_b);
    return sum / 2.0 ** k;
  endfunction

  // Level of a normal conversion in LSB, before its floor
  function automatic real level(input integer id, input real estimate_a, input real estimate_b,
                                input real estimate_offset);
    real y;
    y = -estimate_offset;
    for (int j = 1; j <= 11; j++)
      y = y + model.decision_of(id, j) * weight(j, estimate_a, estimate_b);
    return 512.0 + 512.0 * y;
  endfunction

  // The oldest normal conversion not yet matched with a code, or -1
  function automatic integer next_normal();
    if (normal_ids.size() == 0)
      return -1;
    return normal_ids.pop_front();
  endfunction

endmodule
