`timescale 1ns / 1ps

// cascade of measured blocks, from plusargs: +blocks=N +alpha<k>=A +beta<k>=B (ps) for k = 1..N,
// and optionally +first_stage=F +stages=S for the blocks that have a twist crossbar
module ta_model_run;

  import ta_model_pkg::*;

  real alpha [];
  real beta [];
  real stage_beta [];
  real offset [];
  int  blocks, first_stage, stages, patterns;
  int  rule_pattern, best_pattern;
  real gain;

  function automatic stage_bits_t block_twist(input stage_bits_t stage_twist);
    stage_bits_t twist;

    twist = '0;
    for (int j = 0; j < stages; j++) twist[first_stage - 1 + j] = stage_twist[j];
    return twist;
  endfunction

  initial begin
    bit ok;
    real value;

    ok = 1'b1;
    if (!$value$plusargs("blocks=%d", blocks)) begin
      $display("error: no +blocks");
      ok = 1'b0;
    end
    if (!$value$plusargs("first_stage=%d", first_stage)) first_stage = 1;
    if (!$value$plusargs("stages=%d", stages)) stages = blocks - first_stage + 1;
    if (ok && (blocks < 1 || blocks > MAX_STAGES || stages < 1 || first_stage < 1
               || first_stage + stages - 1 > blocks)) begin
      $display("error: %0d blocks with %0d stages from block %0d", blocks, stages, first_stage);
      ok = 1'b0;
    end

    if (ok) begin
      alpha = new[blocks];
      beta = new[blocks];
      for (int k = 1; k <= blocks; k++) begin
        if ($value$plusargs($sformatf("alpha%0d=%%f", k), value)) begin
          alpha[k-1] = value;
        end else begin
          $display("error: no +alpha%0d", k);
          ok = 1'b0;
        end
        if ($value$plusargs($sformatf("beta%0d=%%f", k), value)) begin
          beta[k-1] = value;
        end else begin
          $display("error: no +beta%0d", k);
          ok = 1'b0;
        end
      end
    end
    if (!ok) $fatal(1, "ta_model_run: plusargs incomplete");

    gain = 1.0;
    foreach (alpha[k]) gain *= alpha[k];
    $display("gain = %.9g", gain);

    // every twist pattern of the stages, offsets at the last block's output
    stage_beta = new[stages];
    for (int j = 0; j < stages; j++) stage_beta[j] = beta[first_stage - 1 + j];
    patterns = 1 << (stages - 1);
    offset = new[patterns];
    best_pattern = 0;
    for (int pattern = 0; pattern < patterns; pattern++) begin
      offset[pattern] = chain_offset(alpha, beta, block_twist(pattern_twist(pattern)));
      if (offset[pattern] * offset[pattern] < offset[best_pattern] * offset[best_pattern])
        best_pattern = pattern;
      $display("offset_pattern_%0d_ps = %.9g", pattern, offset[pattern]);
    end
    rule_pattern = int'(rule_twist(stages, polarity_of(stage_beta, 0.0)) >> 1);
    $display("rule_pattern = %0d", rule_pattern);
    $display("rule_offset_ps = %.9g", offset[rule_pattern]);
    $display("smallest_pattern = %0d", best_pattern);
    $display("smallest_offset_ps = %.9g", offset[best_pattern]);
    $finish(0);
  end

endmodule
