// -----------------------------------------------------------------------------
// zloop_plan.sv       longest calibration of zloop_cosim, ideal comparator
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// Every decision of the logic takes the same number of word clocks whatever
// its answer, so this run with an ideal comparator that lets both impedance
// steps count to code 63 gives every time at which zloop_cosim can change an
// output in the transistor run.
module zloop_plan;

  localparam realtime LIMIT = 8_000_000.0;
  localparam logic [3:0] TRIM = 4'd2, PULLUP = 4'd3, PULLDOWN = 4'd4;

  logic        cmp;
  logic [21:0] drive;

  zloop_cosim cosim (.cmp(cmp), .drive(drive));

  always_comb
    case (cosim.dut.state)
      TRIM:     cmp = (cosim.trim < 6'd32);
      PULLUP:   cmp = (cosim.zcode_pu == 6'd63);
      PULLDOWN: cmp = (cosim.zcode_pd != 6'd63);
      default:  cmp = 1'b0;
    endcase

  initial begin
    #(LIMIT);
    $display("zloop_plan: no end after %0t", $time);
    $finish;
  end

  always @(posedge cosim.done) begin
    #100_000;
    $finish;
  end

endmodule
