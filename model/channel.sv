// -----------------------------------------------------------------------------
// channel.sv          channel with pads and terminations, by convolution
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module channel (
  input  logic tick,
  input  real  voc_p,
  input  real  voc_n,
  input  real  r_p,
  input  real  r_n,
  output real  v_far,       // far-end differential voltage
  output real  cursor_s     // source 50% edge to the peak of a one-UI pulse
);

  // ---------------------------------------------------------------------------
  // Step response
  // ---------------------------------------------------------------------------
  // chan_step_v is the far-end differential response, sampled every tick, to a
  // 1 V differential source step that ramps over the first tick behind
  // chan_source_ohm (2 x 50 ohm), with the pads, channel and far-end
  // termination of the transistor lane. The response is cut after its last
  // sample and held at that level.
  localparam int MAX_STEP = 4096;

  real step [MAX_STEP];
  real tail [MAX_STEP];
  real ring [MAX_STEP];
  int  length;
  real final_v;
  real source_ohm;
  real load_ohm;

  initial begin
    real dt;
    int  peak;
    real best;
    dt         = tx_params::get("chan_dt_s");
    source_ohm = tx_params::get("chan_source_ohm");
    length     = tx_params::size("chan_step_v");

    assert (dt > 0.999 * tx_lane_pkg::DT_S && dt < 1.001 * tx_lane_pkg::DT_S)
      else $fatal(1, "channel: chan_dt_s %g s is not the model tick %g s", dt, tx_lane_pkg::DT_S);
    assert (length >= 2 * tx_lane_pkg::SAMPLES_PER_UI && length <= MAX_STEP)
      else $fatal(1, "channel: %0d step samples, need 2 UI to %0d", length, MAX_STEP);
    assert (source_ohm > 0.0)
      else $fatal(1, "channel: chan_source_ohm %g must be positive", source_ohm);

    for (int k = 0; k < length; k++) step[k] = tx_params::get_at("chan_step_v", k);
    final_v = step[length - 1];
    assert (final_v > 0.0 && final_v < 1.0)
      else $fatal(1, "channel: settled step %g V outside 0 to 1 V", final_v);
    assert (step[0] > -0.01 * final_v && step[0] < 0.01 * final_v)
      else $fatal(1, "channel: step starts at %g V, not at rest", step[0]);

    // DC load seen by the source, from the settled divider
    load_ohm = source_ohm * final_v / (1.0 - final_v);

    for (int k = 0; k < MAX_STEP; k++) begin
      tail[k] = (k < length) ? step[k] - final_v : 0.0;
      ring[k] = 0.0;
    end

    // pulse peak, from the 50% point of the source edge half a tick in
    peak = 0;
    best = -1.0;
    for (int k = 0; k < length; k++) begin
      real pulse;
      pulse = step[k] - ((k >= tx_lane_pkg::SAMPLES_PER_UI) ? step[k - tx_lane_pkg::SAMPLES_PER_UI] : 0.0);
      if (pulse > best) begin
        best = pulse;
        peak = k;
      end
    end
    cursor_s = (real'(peak) - 0.5) * tx_lane_pkg::DT_S;
  end

  // ---------------------------------------------------------------------------
  // Convolution
  // ---------------------------------------------------------------------------
  // v[n] = final * e[n] + sum over k of (e[n-k] - e[n-k-1]) * (step[k] - final),
  // which is the source differentiated and convolved with the step response.
  // A source resistance away from chan_source_ohm scales the source by the DC
  // divider, which leaves its reflections at the 100 ohm value.
  real source_last;
  int  head;

  initial begin
    source_last = 0.0;
    head        = 0;
    v_far       = 0.0;
  end

  always @(posedge tick) begin
    real source;
    real change;
    source = (voc_p - voc_n) * (source_ohm + load_ohm) / (r_p + r_n + load_ohm);
    change = source - source_last;
    // two straight runs around the ring, which compile to tight loops
    if (change != 0.0) begin
      for (int k = 0; k < length - head; k++) ring[head + k] += change * tail[k];
      for (int k = length - head; k < length; k++) ring[head + k - length] += change * tail[k];
    end
    v_far      <= final_v * source + ring[head];
    ring[head]  = 0.0;
    head        = (head + 1 == length) ? 0 : head + 1;
    source_last = source;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  always @(posedge tick)
    assert (r_p > 0.0 && r_n > 0.0)
      else $fatal(1, "channel: source resistance %g, %g ohm not positive", r_p, r_n);

endmodule
