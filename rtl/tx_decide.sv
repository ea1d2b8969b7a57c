// -----------------------------------------------------------------------------
// tx_decide.sv        one comparator decision with settle time
// -----------------------------------------------------------------------------
module tx_decide #(
  parameter int SETTLE = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ask,
  input  logic abort,
  input  logic cmp,
  output logic cmp_clk,
  output logic answered,
  output logic answer
);

  logic [1:0]  sync;
  logic [15:0] count;
  logic        busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], cmp};

  // cmp_clk rises SETTLE word clocks after ask and stays high for two. cmp
  // enters the synchroniser one word clock (four clk2g cycles) after cmp_clk
  // rises, long after the latch has settled, and answered pulses two word
  // clocks later.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy     <= 1'b0;
      count    <= 16'd0;
      cmp_clk  <= 1'b0;
      answered <= 1'b0;
      answer   <= 1'b0;
    end else begin
      answered <= 1'b0;
      if (abort) begin
        busy    <= 1'b0;
        cmp_clk <= 1'b0;
      end else if (ask) begin
        busy    <= 1'b1;
        count   <= 16'd0;
        cmp_clk <= 1'b0;
      end else if (busy) begin
        count <= count + 16'd1;
        if (32'(count) == SETTLE - 1) cmp_clk <= 1'b1;
        if (32'(count) == SETTLE + 1) cmp_clk <= 1'b0;
        if (32'(count) == SETTLE + 2) begin
          busy     <= 1'b0;
          answered <= 1'b1;
          answer   <= sync[1];
        end
      end
    end

endmodule
