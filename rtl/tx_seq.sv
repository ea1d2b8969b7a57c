// -----------------------------------------------------------------------------
// tx_seq.sv           bring-up sequencer, offset trim and impedance loop
// -----------------------------------------------------------------------------
module tx_seq #(
  parameter int SETTLE = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [1:0]  mode,
  input  logic        idle,
  input  logic        trim_keep,
  input  logic        trim_write,
  input  logic [5:0]  trim_value,
  input  logic        zcode_keep,
  input  logic        zcode_write,
  input  logic [5:0]  pu_value,
  input  logic [5:0]  pd_value,
  input  logic [23:0] sel_map,
  input  logic        cmp,
  output logic        cmp_clk,
  output logic [3:0]  state,
  output logic [3:0]  status,
  output logic [5:0]  trim,
  output logic [5:0]  zcode_pu,
  output logic [5:0]  zcode_pd,
  output logic [1:0]  zsel,
  output logic [23:0] sel,
  output logic        drv_en,
  output logic        lb_en
);

  // ---------------------------------------------------------------------------
  // States, status codes and time-outs
  // ---------------------------------------------------------------------------
  localparam logic [3:0] OFF = 4'd0, RESET = 4'd1, TRIM = 4'd2, PULLUP = 4'd3, PULLDOWN = 4'd4,
                         LOAD = 4'd5, ENABLE = 4'd6, DATA = 4'd7, FAILED = 4'd8;

  localparam logic [3:0] TRIM_END = 4'd1, NO_ANSWER = 4'd2, PU_END = 4'd3, PD_END = 4'd4,
                         TIMED_OUT = 4'd5;

  localparam int DECISION      = SETTLE + 6;
  localparam int RESET_CYCLES  = 4;
  localparam int LOAD_CYCLES   = 2;
  localparam int ENABLE_CYCLES = 4;

  localparam int RESET_LIMIT  = 16;
  localparam int TRIM_LIMIT   = 20 * DECISION + 16;    // 2 checks and 6 x 3 votes
  localparam int CAL_LIMIT    = 64 * DECISION + 16;    // codes 0 to 63
  localparam int LOAD_LIMIT   = 16;
  localparam int ENABLE_LIMIT = 16;

  // The replica draws current in every select but park. Only the trim,
  // pull-up and pull-down steps take it out of park.
  localparam logic [1:0] ZSEL_PU = 2'd0, ZSEL_PD = 2'd1, ZSEL_VREF = 2'd2, ZSEL_PARK = 2'd3;

  // ---------------------------------------------------------------------------
  // Step time-out
  // ---------------------------------------------------------------------------
  logic [15:0] cycles;
  logic        timed_out;
  int          limit;

  always_comb
    case (state)
      RESET:            limit = RESET_LIMIT;
      TRIM:             limit = TRIM_LIMIT;
      PULLUP, PULLDOWN: limit = CAL_LIMIT;
      LOAD:             limit = LOAD_LIMIT;
      ENABLE:           limit = ENABLE_LIMIT;
      default:          limit = 0;
    endcase

  assign timed_out = (limit != 0) && (32'(cycles) >= limit);

  // ---------------------------------------------------------------------------
  // Decision timing
  // ---------------------------------------------------------------------------
  // A start aborts a decision in flight, so that its late answer cannot be
  // taken for the first answer of the new sequence. A time-out aborts it in
  // the same word clock as it parks the replica, so cmp_clk never rises on
  // parked inputs.
  logic ask, answered, answer;

  tx_decide #(.SETTLE(SETTLE)) decide (
    .clk(clk), .rst_n(rst_n), .ask(ask), .abort(start || timed_out), .cmp(cmp),
    .cmp_clk(cmp_clk), .answered(answered), .answer(answer)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // Trim steps: 0 decides at trim 0, 1 at trim 63, 2 is the search. The two
  // ends must give opposite answers, or the comparator is stuck or its offset
  // is beyond the trim range. The answer at trim 0 gives the direction of the
  // trim, and the search keeps a bit while its majority still equals it, so
  // the result is the last code on the trim-0 side of the threshold.
  logic [1:0] trim_step;
  logic       low_end_answer;
  logic [2:0] bit_index;
  logic [1:0] votes;
  logic [1:0] ones;
  logic [1:0] ones_next;
  logic [5:0] trim_kept;
  logic       calibrating;

  assign ones_next   = ones + {1'b0, answer};
  assign trim_kept   = ((ones_next >= 2'd2) == low_end_answer) ? trim : (trim & ~(6'd1 << bit_index));
  assign calibrating = (state == TRIM) || (state == PULLUP) || (state == PULLDOWN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= OFF;
      status         <= 4'd0;
      cycles         <= 16'd0;
      ask            <= 1'b0;
      trim           <= 6'd32;
      zcode_pu       <= 6'd0;
      zcode_pd       <= 6'd0;
      zsel           <= ZSEL_PARK;
      trim_step      <= 2'd0;
      low_end_answer <= 1'b1;
      bit_index      <= 3'd0;
      votes          <= 2'd0;
      ones           <= 2'd0;
    end else begin
      ask    <= 1'b0;
      cycles <= (cycles == 16'hffff) ? cycles : cycles + 16'd1;

      // register writes, ignored while a calibration step runs
      if (trim_write && !calibrating)
        trim <= trim_value;
      if (zcode_write && !calibrating) begin
        zcode_pu <= pu_value;
        zcode_pd <= pd_value;
      end

      if (start) begin
        state  <= RESET;
        status <= 4'd0;
        cycles <= 16'd0;
        zsel   <= ZSEL_PARK;
      end else if (timed_out) begin
        state  <= FAILED;
        status <= TIMED_OUT;
        zsel   <= ZSEL_PARK;
      end else
        case (state)
          RESET:
            if (32'(cycles) == RESET_CYCLES - 1) begin
              cycles <= 16'd0;
              if (!trim_keep) begin
                state     <= TRIM;
                zsel      <= ZSEL_VREF;
                trim      <= 6'd0;
                trim_step <= 2'd0;
                ask       <= 1'b1;
              end else if (!zcode_keep) begin
                state    <= PULLUP;
                zsel     <= ZSEL_PU;
                zcode_pu <= 6'd0;
                ask      <= 1'b1;
              end else
                state <= LOAD;
            end

          TRIM:
            if (answered)
              case (trim_step)
                2'd0: begin
                  low_end_answer <= answer;
                  trim           <= 6'd63;
                  trim_step      <= 2'd1;
                  ask            <= 1'b1;
                end
                2'd1:
                  if (answer != low_end_answer) begin
                    trim      <= 6'd32;
                    trim_step <= 2'd2;
                    bit_index <= 3'd5;
                    votes     <= 2'd0;
                    ones      <= 2'd0;
                    ask       <= 1'b1;
                  end else begin
                    state  <= FAILED;
                    status <= NO_ANSWER;
                    zsel   <= ZSEL_PARK;
                  end
                default:
                  if (votes != 2'd2) begin
                    votes <= votes + 2'd1;
                    ones  <= ones_next;
                    ask   <= 1'b1;
                  end else if (bit_index != 3'd0) begin
                    trim      <= trim_kept | (6'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                    votes     <= 2'd0;
                    ones      <= 2'd0;
                    ask       <= 1'b1;
                  end else if (trim_kept == 6'd0 || trim_kept == 6'd63) begin
                    trim   <= trim_kept;
                    state  <= FAILED;
                    status <= TRIM_END;
                    zsel   <= ZSEL_PARK;
                  end else begin
                    trim   <= trim_kept;
                    cycles <= 16'd0;
                    if (!zcode_keep) begin
                      state    <= PULLUP;
                      zsel     <= ZSEL_PU;
                      zcode_pu <= 6'd0;
                      ask      <= 1'b1;
                    end else begin
                      state <= LOAD;
                      zsel  <= ZSEL_PARK;
                    end
                  end
              endcase

          // pull-up: first code whose node is above vref
          PULLUP:
            if (answered) begin
              if (answer) begin
                if (zcode_pu == 6'd0) begin
                  state  <= FAILED;
                  status <= PU_END;
                  zsel   <= ZSEL_PARK;
                end else begin
                  state    <= PULLDOWN;
                  cycles   <= 16'd0;
                  zsel     <= ZSEL_PD;
                  zcode_pd <= 6'd0;
                  ask      <= 1'b1;
                end
              end else if (zcode_pu == 6'd63) begin
                state  <= FAILED;
                status <= PU_END;
                zsel   <= ZSEL_PARK;
              end else begin
                zcode_pu <= zcode_pu + 6'd1;
                ask      <= 1'b1;
              end
            end

          // pull-down: first code whose node is below vref
          PULLDOWN:
            if (answered) begin
              if (!answer) begin
                if (zcode_pd == 6'd0) begin
                  state  <= FAILED;
                  status <= PD_END;
                  zsel   <= ZSEL_PARK;
                end else begin
                  state  <= LOAD;
                  cycles <= 16'd0;
                  zsel   <= ZSEL_PARK;
                end
              end else if (zcode_pd == 6'd63) begin
                state  <= FAILED;
                status <= PD_END;
                zsel   <= ZSEL_PARK;
              end else begin
                zcode_pd <= zcode_pd + 6'd1;
                ask      <= 1'b1;
              end
            end

          LOAD:
            if (32'(cycles) == LOAD_CYCLES - 1) begin
              state  <= ENABLE;
              cycles <= 16'd0;
            end

          ENABLE:
            if (32'(cycles) == ENABLE_CYCLES - 1) begin
              state  <= DATA;
              cycles <= 16'd0;
            end

          default: ;
        endcase
    end

  // ---------------------------------------------------------------------------
  // Driver and loopback enables
  // ---------------------------------------------------------------------------
  // Every group is idle (sel 0) whenever drv_en is low.
  logic live;
  logic drive;

  assign live  = (state == ENABLE) || (state == DATA);
  assign drive = live && !idle && (mode == 2'd0 || mode == 2'd2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      drv_en <= 1'b0;
      lb_en  <= 1'b0;
      sel    <= 24'd0;
    end else begin
      drv_en <= drive;
      lb_en  <= live && (mode == 2'd1 || mode == 2'd2);
      sel    <= drive ? sel_map : 24'd0;
    end

endmodule
