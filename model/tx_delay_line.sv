// -----------------------------------------------------------------------------
// tx_delay_line.sv    transport delay in whole sample ticks
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_delay_line #(
  parameter int WIDTH = 1
) (
  input  logic             tick,
  input  int               ticks,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  localparam int DEPTH = tx_lane_pkg::MAX_DELAY + 1;

  // A line of samples is used instead of delayed assignments, because Verilator
  // keeps only one pending delayed assignment to a variable.
  logic [WIDTH-1:0] line [DEPTH];
  int               head;

  initial begin
    for (int i = 0; i < DEPTH; i++) line[i] = '0;
    head = 0;
    out  = '0;
  end

  always @(posedge tick) begin
    assert (ticks >= 1 && ticks <= tx_lane_pkg::MAX_DELAY)
      else $fatal(1, "tx_delay_line: %0d ticks outside 1 to %0d", ticks, tx_lane_pkg::MAX_DELAY);
    line[head] = in;
    out  <= line[(head - ticks + 1 + DEPTH) % DEPTH];
    head  = (head + 1) % DEPTH;
  end

endmodule
