// -----------------------------------------------------------------------------
// tx_regs.sv          APB registers and tap setting
// -----------------------------------------------------------------------------
module tx_regs (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CTRL
  output logic        start,
  output logic [1:0]  mode,
  output logic [1:0]  prbs,
  output logic        idle,
  output logic        check,
  output logic        clear,

  // taps, codes and trim
  output logic [23:0] sel_map,
  output logic        zcode_write,
  output logic        zcode_keep,
  output logic [5:0]  pu_value,
  output logic [5:0]  pd_value,
  output logic        trim_write,
  output logic        trim_keep,
  output logic [5:0]  trim_value,

  // read-only
  input  logic [3:0]  state,
  input  logic [3:0]  status,
  input  logic        locked,
  input  logic [31:0] errors,
  input  logic [31:0] bits,
  input  logic [5:0]  zcode_pu,
  input  logic [5:0]  zcode_pd,
  input  logic [5:0]  trim,
  input  logic [23:0] sel
);

  localparam logic [7:0] CTRL = 8'h00, TAPS = 8'h04, ZCODE = 8'h08, TRIM = 8'h0C,
                         STATUS = 8'h10, ERRORS = 8'h14, BITS = 8'h18, SEL = 8'h1C;

  logic        write;
  logic        mapped;
  logic [2:0]  pre;
  logic [4:0]  post;
  logic [1:0]  swing;
  logic [23:0] map_sel;
  logic        map_valid;
  logic        taps_invalid;

  assign write  = psel && penable && pwrite;
  assign mapped = (paddr[1:0] == 2'b00) && (paddr[7:5] == 3'b000);
  assign pready  = 1'b1;
  assign pslverr = psel && penable && !mapped;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start       <= 1'b0;
      clear       <= 1'b0;
      mode        <= 2'd0;
      prbs        <= 2'd0;
      idle        <= 1'b0;
      check       <= 1'b0;
      pre         <= 3'd0;
      post        <= 5'd0;
      swing       <= 2'd0;
      zcode_write <= 1'b0;
      zcode_keep  <= 1'b0;
      pu_value    <= 6'd0;
      pd_value    <= 6'd0;
      trim_write  <= 1'b0;
      trim_keep   <= 1'b0;
      trim_value  <= 6'd0;
    end else begin
      start       <= 1'b0;
      clear       <= 1'b0;
      zcode_write <= 1'b0;
      trim_write  <= 1'b0;
      if (write)
        case (paddr)
          CTRL: begin
            start <= pwdata[0];
            mode  <= pwdata[2:1];
            prbs  <= pwdata[4:3];
            idle  <= pwdata[5];
            check <= pwdata[6];
            clear <= pwdata[7];
          end
          TAPS: begin
            pre   <= pwdata[2:0];
            post  <= pwdata[12:8];
            swing <= pwdata[17:16];
          end
          ZCODE: begin
            zcode_write <= 1'b1;
            pu_value    <= pwdata[5:0];
            pd_value    <= pwdata[13:8];
            zcode_keep  <= pwdata[16];
          end
          TRIM: begin
            trim_write <= 1'b1;
            trim_value <= pwdata[5:0];
            trim_keep  <= pwdata[8];
          end
          default: ;
        endcase
    end

  // ---------------------------------------------------------------------------
  // Tap setting
  // ---------------------------------------------------------------------------
  // A setting that cannot be built is flagged and the last good one stays.
  tx_codemap codemap (
    .pre(pre), .post(post), .swing(swing), .sel(map_sel), .valid(map_valid)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel_map      <= 24'd0;
      taps_invalid <= 1'b0;
    end else begin
      if (map_valid)
        sel_map <= map_sel;
      taps_invalid <= !map_valid;
    end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------
  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite)
      case (paddr)
        CTRL:    prdata = {24'd0, 1'b0, check, idle, prbs, mode, 1'b0};
        TAPS:    prdata = {14'd0, swing, 3'd0, post, 5'd0, pre};
        ZCODE:   prdata = {15'd0, zcode_keep, 2'd0, zcode_pd, 2'd0, zcode_pu};
        TRIM:    prdata = {23'd0, trim_keep, 2'd0, trim};
        STATUS:  prdata = {18'd0, locked, taps_invalid, status, 4'd0, state};
        ERRORS:  prdata = errors;
        BITS:    prdata = bits;
        SEL:     prdata = {8'd0, sel};
        default: prdata = 32'd0;
      endcase
  end

endmodule
