// -----------------------------------------------------------------------------
// tx_codemap.sv       tap setting to driver group selects
// -----------------------------------------------------------------------------
module tx_codemap (
  input  logic [2:0]  pre,       // units
  input  logic [4:0]  post,      // half-units
  input  logic [1:0]  swing,
  output logic [23:0] sel,
  output logic        valid
);

  localparam logic [1:0] IDLE = 2'd0, MAIN = 2'd1, PRE = 2'd2, POST = 2'd3;

  // groups 0 to 7 in quads of 4 half-units, group 0 in the low bits
  localparam logic [23:0] QUADS = {3'd1, 3'd1, 3'd1, 3'd1, 3'd2, 3'd2, 3'd3, 3'd4};

  // ===========================================================================
  // Valid setting
  // ===========================================================================
  // Main must lie above post (66 - 2 pre - post - 2 idle > post half-units),
  // which is pre + post + idle <= 32 with pre in units. Every setting with a
  // non-negative main can be built from the groups, so this is the whole test.
  logic [5:0] idle_half;

  assign idle_half = swing == 2'd3 ? 6'd16 : {2'd0, swing, 2'd0};
  assign valid     = {3'd0, pre} + {1'b0, post} + idle_half <= 6'd32;

  // ===========================================================================
  // Groups 0 to 7
  // ===========================================================================
  // The code map's search gives each group in turn to its own idle set, else
  // to pre, else to post, else to main. It never backs up on a setting that
  // can be built, so one pass gives its answer. These groups are whole quads,
  // so the pass runs on quads and leaves pre[0] and post[1:0] to groups 8 to
  // 11. On every valid setting it uses up all of post[4:2].
  logic [2:0]  high_left, low_left, pre_left, post_left, weight;
  logic [1:0]  pre_quads;
  logic [2:0]  post_quads;
  logic [15:0] sel_quads;

  assign pre_quads  = pre[2:1];
  assign post_quads = post[4:2];

  always_comb begin
    high_left = swing == 2'd3 ? 3'd4 : {1'b0, swing};
    low_left  = high_left;
    pre_left  = {1'b0, pre_quads};
    post_left = post_quads;
    for (int group = 0; group < 8; group++) begin
      weight = QUADS[3 * group +: 3];
      if (group % 2 == 0 && high_left >= weight) begin
        sel_quads[2 * group +: 2] = IDLE;
        high_left -= weight;
      end else if (group % 2 == 1 && low_left >= weight) begin
        sel_quads[2 * group +: 2] = IDLE;
        low_left -= weight;
      end else if (pre_left >= weight) begin
        sel_quads[2 * group +: 2] = PRE;
        pre_left -= weight;
      end else if (post_left >= weight) begin
        sel_quads[2 * group +: 2] = POST;
        post_left -= weight;
      end else
        sel_quads[2 * group +: 2] = MAIN;
    end
  end

  // ===========================================================================
  // Groups 8 to 11
  // ===========================================================================
  // pre[0] takes group 8 ahead of post[1], which then moves to group 9.
  // No idle set reaches these groups, and group 11 always stays main.
  logic pre_low, post_two, post_one;

  assign pre_low  = pre[0];
  assign post_two = post[1];
  assign post_one = post[0];

  assign sel[15:0]  = sel_quads;
  assign sel[17:16] = pre_low ? PRE : post_two ? POST : MAIN;
  assign sel[19:18] = pre_low && post_two ? POST : MAIN;
  assign sel[21:20] = post_one ? POST : MAIN;
  assign sel[23:22] = MAIN;

endmodule
