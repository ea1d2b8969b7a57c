// -----------------------------------------------------------------------------
// tx_prbs_gen.sv      word source, tx_word or PRBS7/15/31
// -----------------------------------------------------------------------------
module tx_prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  prbs,      // 0 tx_word, 1 PRBS7, 2 PRBS15, 3 PRBS31
  input  logic [31:0] tx_word,
  output logic [31:0] word       // bit 0 is sent first
);

  logic [30:0] history;
  logic [1:0]  prbs_last;
  logic [31:0] bits;

  tx_prbs_step step (.history(history), .poly(prbs), .bits(bits));

  // A polynomial change reseeds with ones, because the window of a shorter
  // polynomial can hold only zeros after a longer one and would lock up.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history   <= '1;
      prbs_last <= 2'd0;
      word      <= 32'd0;
    end else begin
      prbs_last <= prbs;
      word      <= (prbs == 2'd0) ? tx_word : bits;
      history   <= (prbs != prbs_last) ? '1 : bits[31:1];
    end

endmodule
