// -----------------------------------------------------------------------------
// tx_ckbuf.sv         phase buffer chains
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_ckbuf (
  input  logic       tick,
  input  logic [3:0] ck,       // ck0, ck90, ck180, ck270 from the bench
  input  logic [3:0] cks,      // cks0 to cks270, half a UI later
  input  logic       lb_en,
  output logic [3:0] ckb,
  output logic [3:0] cksb
);

  localparam int PERIOD_TICKS = 4 * tx_lane_pkg::SAMPLES_PER_UI;

  int delay_ticks;

  initial begin
    real delay;
    delay = tx_params::get("ckbuf_delay_s");
    assert (delay > 0.0 && delay < tx_lane_pkg::UI_S)
      else $fatal(1, "tx_ckbuf: ckbuf_delay_s %g s outside 0 to 1 UI", delay);
    delay_ticks = tx_lane_pkg::ticks(delay);
  end

  // ---------------------------------------------------------------------------
  // Chains
  // ---------------------------------------------------------------------------
  // The sampler chains are stopped at their input while lb_en is low, so the
  // first pulse after lb_en rises can be a runt, as in the circuit.
  tx_delay_line #(.WIDTH(8)) chains (
    .tick(tick), .ticks(delay_ticks), .in({cks & {4{lb_en}}, ck}), .out({cksb, ckb})
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // Each phase must run at 4 GHz, and phase k must rise k UI after ck0.
  int   now;
  int   last_rise [4];
  logic last [4];

  initial begin
    now = 0;
    for (int k = 0; k < 4; k++) begin
      last_rise[k] = -1;
      last[k]      = 1'b0;
    end
  end

  always @(posedge tick) begin
    now++;
    for (int k = 0; k < 4; k++) begin
      if (ck[k] && !last[k]) begin
        if (last_rise[k] >= 0)
          assert (now - last_rise[k] == PERIOD_TICKS)
            else $error("tx_ckbuf: ck%0d period %0d ticks, expected %0d", 90 * k,
                        now - last_rise[k], PERIOD_TICKS);
        if (k > 0 && last_rise[0] >= 0)
          assert (now - last_rise[0] == k * tx_lane_pkg::SAMPLES_PER_UI)
            else $error("tx_ckbuf: ck%0d rises %0d ticks after ck0, expected %0d", 90 * k,
                        now - last_rise[0], k * tx_lane_pkg::SAMPLES_PER_UI);
        last_rise[k] = now;
      end
      last[k] = ck[k];
    end
  end

endmodule
