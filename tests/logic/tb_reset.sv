// -----------------------------------------------------------------------------
// tb_reset.sv         unknown outputs of tx_logic after reset
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_reset;

  localparam realtime CK2G_HALF   = 250.0;   // 2 GHz
  localparam int      RESET_EDGES = 16;      // clk2g edges with rst_n low
  localparam int      WORDS       = 64;      // word clocks checked after release
  localparam int      OUTPUT_BITS = 90;

  logic        clk2g = 1'b0;
  logic        rst_n;
  logic        clk_word;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [31:0] tx_word = 32'd0;
  logic [7:0]  d8;
  logic [7:0]  lb = 8'd0;
  logic        cmp = 1'b0;
  logic        cmp_clk;
  logic [5:0]  trim, zcode_pu, zcode_pd;
  logic [1:0]  zsel;
  logic [23:0] sel;
  logic        drv_en, lb_en;

  always #(CK2G_HALF) clk2g = !clk2g;

  tx_logic dut (
    .clk2g(clk2g), .rst_n(rst_n), .clk_word(clk_word),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .tx_word(tx_word), .d8(d8), .lb(lb), .cmp(cmp), .cmp_clk(cmp_clk),
    .trim(trim), .zsel(zsel), .zcode_pu(zcode_pu), .zcode_pd(zcode_pd),
    .sel(sel), .drv_en(drv_en), .lb_en(lb_en)
  );

  // ===========================================================================
  // Output check
  // ===========================================================================
  wire [OUTPUT_BITS-1:0] outputs = {clk_word, prdata, pready, pslverr, d8, cmp_clk, trim, zsel,
                                    zcode_pu, zcode_pd, sel, drv_en, lb_en};

  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int samples = 0;
  bit sampling = 1'b0;

  // a quarter period after each clk2g edge, away from the input changes
  always @(clk2g)
    if (sampling) begin
      #(CK2G_HALF / 2);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) ever_unknown[i] = 1'b1;
      samples++;
    end

  // ===========================================================================
  // Stimulus
  // ===========================================================================
  int seed = 20261220;
  int unknown;

  // rst_n starts unknown and is asserted, as at power-up, so that the
  // asynchronous resets see their edge.
  initial begin
    #1;
    rst_n = 1'b0;
    #1;
    sampling = 1'b1;
    repeat (RESET_EDGES) @(posedge clk2g);
    rst_n = 1'b1;

    // every register read once, so that its reset value reaches prdata
    for (int address = 0; address < 32; address += 4) begin
      @(posedge clk_word);
      #(CK2G_HALF / 2);
      psel    = 1'b1;
      penable = 1'b0;
      paddr   = 8'(address);
      @(posedge clk_word);
      #(CK2G_HALF / 2);
      penable = 1'b1;
      @(posedge clk_word);
      #(CK2G_HALF / 2);
      psel    = 1'b0;
      penable = 1'b0;
    end

    fork
      // data inputs on the falling edge of clk2g
      for (int i = 0; i < 4 * WORDS; i++) begin
        @(negedge clk2g);
        tx_word = $random(seed);
        lb      = 8'($random(seed));
        cmp     = 1'($random(seed));
      end

      // APB transfers, a setup and an access phase each
      for (int i = 0; i < WORDS; i++) begin
        @(posedge clk_word);
        #(CK2G_HALF / 2);
        if (psel && !penable)
          penable = 1'b1;
        else begin
          psel    = 1'($random(seed));
          penable = 1'b0;
          pwrite  = 1'($random(seed));
          paddr   = 8'($random(seed)) & 8'h3C;
          pwdata  = $random(seed);
        end
      end
    join
    sampling = 1'b0;

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown += int'(ever_unknown[i]);
    $display("samples %0d, %0d word clocks of random inputs after the register reads", samples, WORDS);
    $display("unknown_bits = %0d", unknown);
    $display("checked_bits = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
