// -----------------------------------------------------------------------------
// tx_ser84.sv         8:4 stage, clock divider and reset
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_ser84 (
  input  logic [7:0] d,
  input  logic       ck0,
  input  logic       ck90,
  input  logic       ck180,
  input  logic       ck270,
  input  logic       rst_n,
  output logic [3:0] lane_pre,
  output logic [3:0] lane_main,
  output logic [3:0] lane_post,
  output logic       ck2g
);

  localparam realtime PERIOD    = 250.0;   // ck0, ps
  localparam realtime TOLERANCE = 12.5;

  // ---------------------------------------------------------------------------
  // Divider
  // ---------------------------------------------------------------------------
  // The divider reset is asserted by rst_n and released through two flops on
  // ck0, which always runs, so ck2g is held low during reset and starts with a
  // known phase.
  logic release_meta_n;
  logic release_n;

  always @(posedge ck0 or negedge rst_n)
    if (!rst_n) begin
      release_meta_n <= 1'b0;
      release_n      <= 1'b0;
    end else begin
      release_meta_n <= 1'b1;
      release_n      <= release_meta_n;
    end

  always @(posedge ck0 or negedge release_n)
    if (!release_n) ck2g <= 1'b0;
    else            ck2g <= !ck2g;

  // ---------------------------------------------------------------------------
  // Data side
  // ---------------------------------------------------------------------------
  // The flops have no clock-to-output delay, so a flop on the same edge as the
  // one feeding it takes the old value. That is the lane 2 pre flop, which the
  // circuit holds off with its two slow inverters.
  logic [7:0] captured;
  logic [3:0] lane;
  logic [3:0] align;

  initial begin
    captured  = 8'd0;
    align     = 4'd0;
    lane_pre  = 4'd0;
    lane_main = 4'd0;
    lane_post = 4'd0;
  end

  // capture rank and 2:1 muxes, d[j+4] while ck2g is high
  always @(negedge ck2g) captured <= d;

  assign lane = ck2g ? captured[7:4] : captured[3:0];

  // alignment rank
  always @(posedge ck270) align <= lane;

  // cursor chains, lane j on ck(j+1), ck(j+2) and ck(j+3)
  always @(posedge ck0) begin
    lane_post[1] <= lane_main[1];
    lane_main[2] <= lane_pre[2];
    lane_pre[3]  <= align[3];
  end

  always @(posedge ck90) begin
    lane_pre[0]  <= align[0];
    lane_post[2] <= lane_main[2];
    lane_main[3] <= lane_pre[3];
  end

  always @(posedge ck180) begin
    lane_main[0] <= lane_pre[0];
    lane_pre[1]  <= align[1];
    lane_post[3] <= lane_main[3];
  end

  always @(posedge ck270) begin
    lane_post[0] <= lane_main[0];
    lane_main[1] <= lane_pre[1];
    lane_pre[2]  <= align[2];
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  realtime last_rise = -1.0;

  always @(posedge ck0) begin
    if (last_rise >= 0.0)
      assert ($realtime - last_rise > PERIOD - TOLERANCE && $realtime - last_rise < PERIOD + TOLERANCE)
        else $error("tx_ser84: ck0 period %g ps, expected %g ps", $realtime - last_rise, PERIOD);
    last_rise = $realtime;
    assert (!$isunknown(rst_n))
      else $error("tx_ser84: rst_n unknown at ck0");
  end

  always @(posedge ck2g)
    assert (rst_n)
      else $error("tx_ser84: ck2g rose while rst_n was low");

endmodule
