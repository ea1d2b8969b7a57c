// -----------------------------------------------------------------------------
// tx_farend.sv        far-end slicer, PRBS7 check and eye monitor
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_farend (
  input  logic    tick,
  input  longint  now,            // tick count of the bench
  input  int      slice_phase,    // tick within the UI at which bits are sliced
  input  real     v_far,
  input  logic    record          // write v_far every tick into the open block
);

  // ---------------------------------------------------------------------------
  // Slicer and self-synchronising PRBS7 check
  // ---------------------------------------------------------------------------
  // Each bit is checked against s[n-6] ^ s[n-7] of the bits received before
  // it. Seven equal zeros never occur in PRBS7, so they count as errors, which
  // keeps a silent line (an idle driver slices as zeros) from passing.
  logic [6:0] history;
  int         position;           // bit within the far-end word
  bit         word_clean;
  longint     bits;
  longint     errors;

  // first error-free word after arm()
  bit         armed;
  bit         found;
  realtime    found_at;           // ps, end of that word
  realtime    armed_at;

  initial begin
    history    = 7'd0;
    position   = 0;
    word_clean = 1'b1;
    bits       = 0;
    errors     = 0;
    armed      = 1'b0;
    found      = 1'b0;
    found_at   = 0.0;
    armed_at   = 0.0;
  end

  task automatic arm();
    armed    = 1'b1;
    found    = 1'b0;
    armed_at = $realtime;
  endtask

  task automatic count_clear();
    bits   = 0;
    errors = 0;
  endtask

  always @(posedge tick)
    if (now % tx_lane_pkg::SAMPLES_PER_UI == longint'(slice_phase)) begin
      logic bit_value;
      logic wrong;
      bit_value = v_far > 0.0;
      wrong     = (bit_value != (history[5] ^ history[6])) || (history == 7'd0 && !bit_value);
      history   = {history[5:0], bit_value};
      bits++;
      if (wrong) begin
        errors++;
        word_clean = 1'b0;
      end
      position++;
      if (position == 32) begin
        if (armed && word_clean && !found) begin
          found    = 1'b1;
          found_at = $realtime;
        end
        position   = 0;
        word_clean = 1'b1;
      end
    end

  // ---------------------------------------------------------------------------
  // Eye monitor
  // ---------------------------------------------------------------------------
  // Blocks of far-end samples, each after a line
  //   block NAME T0_S DT_S
  // and ended by a line "end COUNT".
  int     fd;
  longint samples;
  bit     open_block;
  string  block_name;

  initial begin
    fd         = 0;
    samples    = 0;
    open_block = 1'b0;
    block_name = "";
  end

  task automatic open_file(string path);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tx_farend: cannot write %s", path);
  endtask

  task automatic begin_block(string name);
    if (fd == 0) $fatal(1, "tx_farend: no eye file open");
    if (open_block) $fatal(1, "tx_farend: block %s opened inside another", name);
    block_name = name;
    samples    = 0;
    open_block = 1'b1;
  endtask

  task automatic end_block();
    if (!open_block) $fatal(1, "tx_farend: no block to end");
    $fwrite(fd, "end %0d\n", samples);
    open_block = 1'b0;
  endtask

  task automatic close_file();
    if (open_block) end_block();
    if (fd != 0) $fclose(fd);
    fd = 0;
  endtask

  // The header carries the time of the first sample, so it is written then.
  always @(posedge tick)
    if (record) begin
      if (!open_block) $fatal(1, "tx_farend: recording with no block open");
      if (samples == 0)
        $fwrite(fd, "block %s %.9e %.9e\n", block_name, $realtime * 1.0e-12, tx_lane_pkg::DT_S);
      $fwrite(fd, "%.6e\n", v_far);
      samples++;
    end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  always @(posedge tick)
    assert (v_far > -1.0 && v_far < 1.0)
      else $fatal(1, "tx_farend: far-end voltage %g V beyond the supply", v_far);

  always @(posedge tick)
    assert (slice_phase >= 0 && slice_phase < tx_lane_pkg::SAMPLES_PER_UI)
      else $fatal(1, "tx_farend: slice phase %0d outside the UI", slice_phase);

endmodule
