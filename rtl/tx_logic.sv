// -----------------------------------------------------------------------------
// tx_logic.sv         synthesised stage of kurbel-tx
// -----------------------------------------------------------------------------
module tx_logic #(
  parameter int SETTLE = 8       // word clocks from a code change to cmp_clk
) (
  input  logic        clk2g,
  input  logic        rst_n,
  output logic        clk_word,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [31:0] tx_word,
  output logic [7:0]  d8,
  input  logic [7:0]  lb,
  input  logic        cmp,
  output logic        cmp_clk,
  output logic [5:0]  trim,
  output logic [1:0]  zsel,
  output logic [5:0]  zcode_pu,
  output logic [5:0]  zcode_pd,
  output logic [23:0] sel,
  output logic        drv_en,
  output logic        lb_en
);

  // ---------------------------------------------------------------------------
  // Resets and word clock
  // ---------------------------------------------------------------------------
  logic       rst2g_n;
  logic       rstw_n;
  logic [1:0] phase;

  tx_reset_sync sync2g   (.clk(clk2g),    .rst_n(rst_n), .rst_sync_n(rst2g_n));
  tx_reset_sync syncword (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rstw_n));

  always_ff @(posedge clk2g or negedge rst2g_n)
    if (!rst2g_n) phase <= 2'd0;
    else          phase <= phase + 2'd1;

  assign clk_word = phase[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic        start, idle, check, clear;
  logic [1:0]  mode, prbs;
  logic [23:0] sel_map;
  logic        zcode_write, zcode_keep, trim_write, trim_keep;
  logic [5:0]  pu_value, pd_value, trim_value;
  logic [3:0]  state, status;
  logic        locked;
  logic [31:0] errors, bits;

  tx_regs regs (
    .clk(clk_word), .rst_n(rstw_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .start(start), .mode(mode), .prbs(prbs), .idle(idle), .check(check), .clear(clear),
    .sel_map(sel_map),
    .zcode_write(zcode_write), .zcode_keep(zcode_keep), .pu_value(pu_value), .pd_value(pd_value),
    .trim_write(trim_write), .trim_keep(trim_keep), .trim_value(trim_value),
    .state(state), .status(status), .locked(locked), .errors(errors), .bits(bits),
    .zcode_pu(zcode_pu), .zcode_pd(zcode_pd), .trim(trim), .sel(sel)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  tx_seq #(.SETTLE(SETTLE)) seq (
    .clk(clk_word), .rst_n(rstw_n),
    .start(start), .mode(mode), .idle(idle),
    .trim_keep(trim_keep), .trim_write(trim_write), .trim_value(trim_value),
    .zcode_keep(zcode_keep), .zcode_write(zcode_write), .pu_value(pu_value), .pd_value(pd_value),
    .sel_map(sel_map), .cmp(cmp), .cmp_clk(cmp_clk),
    .state(state), .status(status), .trim(trim), .zcode_pu(zcode_pu), .zcode_pd(zcode_pd),
    .zsel(zsel), .sel(sel), .drv_en(drv_en), .lb_en(lb_en)
  );

  // ---------------------------------------------------------------------------
  // Data path
  // ---------------------------------------------------------------------------
  logic [31:0] word;
  logic [31:0] rx_word;
  logic        loop_digital;
  logic        lb_en_last;
  logic        source_change;
  logic [1:0]  mode_last;
  logic [1:0]  prbs_last;

  assign loop_digital = (mode == 2'd3);

  tx_prbs_gen gen (.clk(clk_word), .rst_n(rstw_n), .prbs(prbs), .tx_word(tx_word), .word(word));

  tx_ser32 ser (
    .clk2g(clk2g), .rst_n(rst2g_n), .phase(phase), .word(word),
    .loop_digital(loop_digital), .lb(lb), .d8(d8), .rx_word(rx_word)
  );

  // The checker starts again when its source or polynomial changes or lb_en
  // rises. After lb_en rises it skips four words, the two words that a runt
  // sampler clock can spoil at lb and the two of its own pipeline.
  always_ff @(posedge clk_word or negedge rstw_n)
    if (!rstw_n) begin
      lb_en_last <= 1'b0;
      mode_last  <= 2'd0;
      prbs_last  <= 2'd0;
    end else begin
      lb_en_last <= lb_en;
      mode_last  <= mode;
      prbs_last  <= prbs;
    end

  assign source_change = (mode != mode_last) || (prbs != prbs_last);

  // The checker starts from a clk_word flop, so the clk2g to clk_word path
  // is one flop to the next with no logic between.
  logic [31:0] rx_word_q;

  always_ff @(posedge clk_word or negedge rstw_n)
    if (!rstw_n) rx_word_q <= 32'd0;
    else         rx_word_q <= rx_word;

  tx_prbs_chk chk (
    .clk(clk_word), .rst_n(rstw_n), .prbs(prbs), .enable(check),
    .restart((lb_en && !lb_en_last) || source_change), .clear(clear),
    .rx_word(rx_word_q), .locked(locked), .errors(errors), .bits(bits)
  );

endmodule
