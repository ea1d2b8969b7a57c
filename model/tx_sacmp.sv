// -----------------------------------------------------------------------------
// tx_sacmp.sv         StrongARM comparator with offset trim
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_sacmp (
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic [5:0] trim,
  output logic       out
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Trim code t puts the input-referred threshold at cmp_threshold_v[t], the
  // table measured on tx_sacmp at the corner. The bench switch +cmp_stuck=0
  // or 1 holds out at that level, as a comparator that never answers.
  real vdd;
  real thresholds [64];
  int  entries;
  real step;
  real delay_ps;
  int  stuck_level;
  bit  stuck;

  initial begin
    vdd      = tx_params::get("vdd");
    delay_ps = tx_params::get("cmp_delay_s") * 1.0e12;
    stuck    = $value$plusargs("cmp_stuck=%d", stuck_level);

    entries  = tx_params::size("cmp_threshold_v");
    assert (entries == 64)
      else $fatal(1, "tx_sacmp: cmp_threshold_v holds %0d values, not 64", entries);
    for (int code = 0; code < 64; code++) begin
      thresholds[code] = tx_params::get_at("cmp_threshold_v", code);
      assert (thresholds[code] > -0.3 && thresholds[code] < 0.3)
        else $fatal(1, "tx_sacmp: cmp_threshold_v[%0d] = %g V out of range", code, thresholds[code]);
    end

    // The logic's search needs a threshold that moves one way with the code.
    for (int code = 1; code < 64; code++) begin
      step = thresholds[code] - thresholds[code - 1];
      assert (step * (thresholds[63] - thresholds[0]) > 0.0 && step > -20e-3 && step < 20e-3)
        else $fatal(1, "tx_sacmp: cmp_threshold_v steps by %g V from code %0d to %0d", step, code - 1, code);
    end

    assert (delay_ps > 0.0 && delay_ps < 1000.0)
      else $fatal(1, "tx_sacmp: cmp_delay_s %g ps out of range", delay_ps);
    assert (!stuck || stuck_level == 0 || stuck_level == 1)
      else $fatal(1, "tx_sacmp: +cmp_stuck=%0d is not 0 or 1", stuck_level);
  end

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  real threshold;

  initial out = 1'b0;

  always @(posedge clk) begin
    threshold = thresholds[trim];
    if (stuck)
      out <= (stuck_level == 1);
    else
      out <= #(delay_ps) (inp - inn > threshold);
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  realtime rise_time = 0.0;

  always @(posedge clk) begin
    assert (!$isunknown(trim))
      else $error("tx_sacmp: trim unknown at the clock edge");
    assert (inp > -0.05 && inp < vdd + 0.05 && inn > -0.05 && inn < vdd + 0.05)
      else $error("tx_sacmp: inputs %g V, %g V outside the rails", inp, inn);
    rise_time = $realtime;
  end

  // The latch must be reset between decisions, and the output must settle
  // before the clock falls.
  always @(negedge clk)
    assert ($realtime - rise_time > 2.0 * delay_ps)
      else $error("tx_sacmp: clock high for %g ps, shorter than two decision delays",
                  $realtime - rise_time);

endmodule
