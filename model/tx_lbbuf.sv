// -----------------------------------------------------------------------------
// tx_lbbuf.sv         loopback route with enable
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_lbbuf (
  input  logic tick,
  input  logic in,
  input  real  in_at,      // ps, crossing of the last change of in
  input  logic en,
  output logic out
);

  // The route can be longer than a UI, so changes wait in a short queue and
  // out takes each on the first tick after its crossing.
  localparam int QUEUE = 8;

  real  delay_ps;
  logic seen;
  logic queued_level [QUEUE];
  real  queued_at [QUEUE];
  int   queued;

  initial begin
    delay_ps = tx_params::get("lbbuf_delay_s") * 1.0e12;
    assert (delay_ps > 0.0 && delay_ps < 4.0 * tx_lane_pkg::UI_S * 1.0e12)
      else $fatal(1, "tx_lbbuf: lbbuf_delay_s %g ps outside 0 to 4 UI", delay_ps);
    seen   = 1'b0;
    queued = 0;
    out    = 1'b0;
  end

  always @(posedge tick) begin
    if (in != seen) begin
      if (queued == QUEUE) $fatal(1, "tx_lbbuf: more than %0d changes on the route", QUEUE);
      queued_level[queued] = in;
      queued_at[queued]    = in_at + delay_ps;
      queued++;
      seen = in;
    end
    while (queued > 0 && $realtime >= queued_at[0]) begin
      out <= queued_level[0] && en;
      for (int i = 1; i < queued; i++) begin
        queued_level[i - 1] = queued_level[i];
        queued_at[i - 1]    = queued_at[i];
      end
      queued--;
    end
    if (!en) out <= 1'b0;
  end

endmodule
