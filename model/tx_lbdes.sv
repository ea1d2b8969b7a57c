// -----------------------------------------------------------------------------
// tx_lbdes.sv         loopback 4:8 deserializer retimed to ck2g
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_lbdes (
  input  logic [3:0] q,
  input  logic [3:0] ckd,
  input  logic       rst_n,
  input  logic       ck2g,
  output logic [7:0] lb        // lb[0] is the earliest serial bit
);

  // Samplers 0 and 1 are re-latched on ckd3, and all four are taken on the
  // next ckd1. ck2g is sampled on ckd3, and the word is loaded on the ckd1
  // edge after a high sample, so it keeps one phase to ck2g after every start.
  logic [1:0] early;
  logic [3:0] group;
  logic       phase;
  logic       rst_meta_n;
  logic       rst_sync_n;

  // reset released through two flops on ckd3
  always @(posedge ckd[3] or negedge rst_n)
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end

  always @(posedge ckd[3] or negedge rst_sync_n)
    if (!rst_sync_n) begin
      early <= 2'd0;
      phase <= 1'b0;
    end else begin
      early <= q[1:0];
      phase <= ck2g;
    end

  always @(posedge ckd[1] or negedge rst_sync_n)
    if (!rst_sync_n) begin
      group <= 4'd0;
      lb    <= 8'd0;
    end else begin
      group <= {q[3:2], early};
      if (phase) lb <= {q[3:2], early, group};
    end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // ckd3 must lead ckd1 by half a 4 GHz cycle.
  realtime rise3;
  initial rise3 = -1.0;

  always @(posedge ckd[3]) rise3 = $realtime;

  always @(posedge ckd[1])
    if (rise3 >= 0.0 && rst_sync_n)
      assert ($realtime - rise3 > 100.0 && $realtime - rise3 < 150.0)
        else $error("tx_lbdes: ckd1 %g ps after ckd3, expected 125 ps", $realtime - rise3);

endmodule
