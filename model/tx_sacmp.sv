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
  // Trim code t moves the input-referred threshold by (t - 32) steps, so a
  // higher code pulls out toward 0. A negative cmp_trim_step_v describes a
  // trim that turns the other way. The bench switch +cmp_stuck=0 or 1 holds
  // out at that level, as a comparator that never answers.
  real vdd;
  real offset;
  real step;
  real delay_ps;
  int  stuck_level;
  bit  stuck;

  initial begin
    vdd      = tx_params::get("vdd");
    offset   = tx_params::get("cmp_offset_v");
    step     = tx_params::get("cmp_trim_step_v");
    delay_ps = tx_params::get("cmp_delay_s") * 1.0e12;
    stuck    = $value$plusargs("cmp_stuck=%d", stuck_level);

    assert ((step > 0.5e-3 && step < 10e-3) || (step < -0.5e-3 && step > -10e-3))
      else $fatal(1, "tx_sacmp: cmp_trim_step_v %g V out of range", step);
    assert (offset > -0.2 && offset < 0.2)
      else $fatal(1, "tx_sacmp: cmp_offset_v %g V out of range", offset);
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
    threshold = offset + (real'(trim) - 32.0) * step;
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
