// -----------------------------------------------------------------------------
// zloop_cosim.sv      tx_logic inside ngspice for the closed calibration
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps one input and one output vector, the output's most significant
// bit first in its port list.
module zloop_cosim (
  input  logic        cmp,
  output logic [21:0] drive
);

  localparam realtime CK2G_HALF   = 250.0;   // 2 GHz, clk_word at 500 MHz
  localparam int      RESET_EDGES = 8;
  localparam logic [3:0] LOAD = 4'd5;

  logic        clk2g = 1'b0;
  logic        rst_n;
  logic        clk_word;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [7:0]  d8;
  logic        cmp_clk;
  logic [5:0]  trim, zcode_pu, zcode_pd;
  logic [1:0]  zsel;
  logic [23:0] sel;
  logic        drv_en, lb_en;
  logic        done;

  always #(CK2G_HALF) clk2g = !clk2g;

  tx_logic dut (
    .clk2g(clk2g), .rst_n(rst_n), .clk_word(clk_word),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .tx_word(32'd0), .d8(d8), .lb(8'd0), .cmp(cmp), .cmp_clk(cmp_clk),
    .trim(trim), .zsel(zsel), .zcode_pu(zcode_pu), .zcode_pd(zcode_pd),
    .sel(sel), .drv_en(drv_en), .lb_en(lb_en)
  );

  // done rises when the sequencer leaves pull-down calibration, in code load
  // or in the failed state, and stops the transient.
  assign done  = (dut.state >= LOAD);
  assign drive = {done, zsel, zcode_pd, zcode_pu, trim, cmp_clk};

  // ---------------------------------------------------------------------------
  // Log
  // ---------------------------------------------------------------------------
  integer log;

  initial log = $fopen("zloop_logic.txt", "w");

  always @(drive) begin
    $fwrite(log, "drive %0t %b\n", $time, drive);
    $fflush(log);
  end

  always @(posedge clk_word)
    if (dut.seq.answered) begin
      $fwrite(log, "decision %0t %0d %0d %0d %0d %0d %0d\n", $time, dut.state, trim, zcode_pu,
              zcode_pd, zsel, dut.seq.answer);
      $fflush(log);
    end

  always @(posedge done) begin
    $fwrite(log, "end %0t %0d %0d %0d %0d %0d\n", $time, dut.state, dut.status, trim, zcode_pu,
            zcode_pd);
    $fflush(log);
  end

  // ---------------------------------------------------------------------------
  // Reset and start
  // ---------------------------------------------------------------------------
  // rst_n starts unknown and is asserted, as at power-up, so that the
  // asynchronous resets see their edge. Mode 0 and a start bit in CTRL begin
  // the bring-up with trim and both impedance steps.
  initial begin
    #1;
    rst_n = 1'b0;
    repeat (RESET_EDGES) @(posedge clk2g);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_word);

    @(posedge clk_word); #10;
    psel = 1'b1; pwrite = 1'b1; paddr = 8'h00; pwdata = 32'd1;
    @(posedge clk_word); #10;
    penable = 1'b1;
    @(posedge clk_word); #10;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; pwdata = 32'd0;
  end

endmodule
