// -----------------------------------------------------------------------------
// tx_ser32.sv         32:8 serializer and 8:32 loopback word at clk2g
// -----------------------------------------------------------------------------
// tx_ser84 sends serial position p of d8 from d8[SERIAL_ORDER[p]], with
// SERIAL_ORDER = {3, 0, 1, 2, 7, 4, 5, 6}, so bytes are scattered onto d8 here
// and loopback bytes from d8 are gathered back. lb arrives in serial order.
module tx_ser32 (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [1:0]  phase,          // clk2g count, clk_word = phase[1]
  input  logic [31:0] word,           // clk_word domain
  input  logic        loop_digital,   // clk_word domain, static
  input  logic [7:0]  lb,
  output logic [7:0]  d8,
  output logic [31:0] rx_word         // read on clk_word
);

  logic [23:0] tx_shift;
  logic [23:0] rx_shift;
  logic [7:0]  lb_q;
  logic [7:0]  rx_byte;

  function automatic logic [7:0] scatter(input logic [7:0] serial);
    return {serial[4], serial[7], serial[6], serial[5], serial[0], serial[3], serial[2], serial[1]};
  endfunction

  function automatic logic [7:0] gather(input logic [7:0] lanes);
    return {lanes[6], lanes[5], lanes[4], lanes[7], lanes[2], lanes[1], lanes[0], lanes[3]};
  endfunction

  assign rx_byte = loop_digital ? gather(d8) : lb_q;

  // ---------------------------------------------------------------------------
  // Word hand-over
  // ---------------------------------------------------------------------------
  // Both words cross at the clk2g edge after phase 3, half a word clock away
  // from the clk_word rising edge on either side.
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) begin
      d8       <= 8'd0;
      tx_shift <= 24'd0;
      lb_q     <= 8'd0;
      rx_shift <= 24'd0;
      rx_word  <= 32'd0;
    end else begin
      lb_q     <= lb;
      rx_shift <= {rx_byte, rx_shift[23:8]};
      if (phase == 2'd3) begin
        d8       <= scatter(word[7:0]);
        tx_shift <= word[31:8];
        rx_word  <= {rx_byte, rx_shift};
      end else begin
        d8       <= scatter(tx_shift[7:0]);
        tx_shift <= {8'd0, tx_shift[23:8]};
      end
    end

endmodule
