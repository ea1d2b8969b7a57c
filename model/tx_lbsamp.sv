// -----------------------------------------------------------------------------
// tx_lbsamp.sv        loopback sampler with tracking clock
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_lbsamp (
  input  logic tick,
  input  logic in,
  input  logic ck,        // buffered sampler phase
  input  logic en,
  output logic q,
  output logic ckd        // clock delayed past the decision
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // lbsamp_replica_s is the clock replica of the data path from the phase to
  // the sampling instant, aperture offset included. lbsamp_clk_q_s takes the
  // decision to q, and lbsamp_ckd_s the sampling instant to the ckd rise.
  int replica_ticks;
  int decision_ticks;
  int ckd_ticks;

  initial begin
    real replica;
    real decision;
    real delayed;
    replica  = tx_params::get("lbsamp_replica_s");
    decision = tx_params::get("lbsamp_clk_q_s");
    delayed  = tx_params::get("lbsamp_ckd_s");
    assert (replica > 0.0 && replica < 2.0 * tx_lane_pkg::MAX_DELAY * tx_lane_pkg::DT_S)
      else $fatal(1, "tx_lbsamp: lbsamp_replica_s %g s out of range", replica);
    assert (decision > 0.0 && decision < 2.0 * tx_lane_pkg::UI_S)
      else $fatal(1, "tx_lbsamp: lbsamp_clk_q_s %g s outside 0 to 2 UI", decision);
    assert (delayed > 0.0 && delayed < 2.0 * tx_lane_pkg::UI_S)
      else $fatal(1, "tx_lbsamp: lbsamp_ckd_s %g s outside 0 to 2 UI", delayed);
    replica_ticks  = tx_lane_pkg::ticks(replica);
    decision_ticks = tx_lane_pkg::ticks(decision);
    ckd_ticks      = tx_lane_pkg::ticks(delayed);
  end

  // ---------------------------------------------------------------------------
  // Clock replica, in two halves because one line holds 127 ticks
  // ---------------------------------------------------------------------------
  logic replica_mid;
  logic fire;
  logic fire_last;
  logic decided;

  tx_delay_line #(.WIDTH(1)) replica_first (
    .tick(tick), .ticks((replica_ticks + 1) / 2), .in(ck && en), .out(replica_mid)
  );
  tx_delay_line #(.WIDTH(1)) replica_second (
    .tick(tick), .ticks(replica_ticks / 2 > 0 ? replica_ticks / 2 : 1), .in(replica_mid), .out(fire)
  );

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  initial begin
    fire_last = 1'b0;
    decided   = 1'b0;
  end

  always @(posedge tick) begin
    if (fire && !fire_last) decided <= in;
    fire_last <= fire;
  end

  tx_delay_line #(.WIDTH(1)) latch (
    .tick(tick), .ticks(decision_ticks), .in(decided), .out(q)
  );
  tx_delay_line #(.WIDTH(1)) clock_out (
    .tick(tick), .ticks(ckd_ticks), .in(fire), .out(ckd)
  );

endmodule
