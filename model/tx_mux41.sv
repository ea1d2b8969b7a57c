// -----------------------------------------------------------------------------
// tx_mux41.sv         quarter-rate 4:1 mux
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_mux41 (
  input  logic       tick,
  input  logic [3:0] q,        // q[k] passes in window Wk
  input  logic [3:0] ckb,      // buffered ck0 to ck270
  output logic       out,
  output real        out_at,   // ps, 50% crossing of the last change of out
  output real        outb_at   // ps, the same of outb
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // mux_delay_s[2k] and [2k+1] run from the start of window k to a rising and
  // a falling output. out changes on the tick the window opens and out_at
  // carries the crossing, so a delay keeps its fraction of a tick. The outb
  // path is a copy of the out path, so outb takes the delay of its own
  // direction, the opposite of out's (the two came within 1.2 ps at tt).
  real delay [4][2];

  initial begin
    for (int k = 0; k < 4; k++)
      for (int d = 0; d < 2; d++) begin
        delay[k][d] = tx_params::get_at("mux_delay_s", 2 * k + d) * 1.0e12;
        assert (delay[k][d] > 0.0 && delay[k][d] < tx_lane_pkg::UI_S * 1.0e12)
          else $fatal(1, "tx_mux41: mux_delay_s[%0d] %g ps outside 0 to 1 UI", 2 * k + d,
                      delay[k][d]);
      end
    out     = 1'b0;
    out_at  = 0.0;
    outb_at = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Windows
  // ---------------------------------------------------------------------------
  // Wk is open while ck(k) is high and ck(k+1) low, which is the UI from the
  // ck(k) rise to the ck(k+1) rise at any duty from 25% to 75%. ckb was set on
  // the tick before.
  logic [3:0] open_last;

  initial open_last = 4'd0;

  always @(posedge tick)
    for (int k = 0; k < 4; k++) begin
      logic open;
      open = ckb[k] && !ckb[(k + 1) % 4];
      if (open && !open_last[k] && q[k] != out) begin
        out     <= q[k];
        out_at  <= $realtime - tx_lane_pkg::DT_PS + delay[k][q[k] ? 0 : 1];
        outb_at <= $realtime - tx_lane_pkg::DT_PS + delay[k][q[k] ? 1 : 0];
      end
      if (open && open_last[k])
        assert (q[k] == out)
          else $error("tx_mux41: lane %0d changed inside its window", k);
      open_last[k] = open;
    end

endmodule
