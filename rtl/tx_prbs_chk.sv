// -----------------------------------------------------------------------------
// tx_prbs_chk.sv      self-synchronising PRBS checker with counters
// -----------------------------------------------------------------------------
module tx_prbs_chk #(
  parameter int IGNORE_WORDS = 4,    // after a restart (lb_en rising)
  parameter int LOCK_WORDS   = 2,    // clean words before lock
  parameter int LOSS_WORDS   = 4,    // bad words in a row before lock is dropped
  parameter int LOSS_ERRORS  = 8     // errors that make a word bad
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  prbs,          // 0 off, 1 PRBS7, 2 PRBS15, 3 PRBS31
  input  logic        enable,
  input  logic        restart,
  input  logic        clear,
  input  logic [31:0] rx_word,       // bit 0 is the earliest
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  logic [30:0] history;
  logic [31:0] predicted;
  logic [31:0] broken;               // received bits that break the recurrence
  logic [31:0] mismatch;
  logic [5:0]  mismatch_count;
  logic [2:0]  ignore;
  logic [1:0]  clean;
  logic [2:0]  bad;
  logic [32:0] error_sum;
  logic [32:0] bit_sum;
  logic        running;

  tx_prbs_step step (.history(history), .poly(prbs), .bits(predicted));

  function automatic logic [31:0] recurrence_breaks(input logic [62:0] stream, input logic [1:0] code);
    logic [31:0] out;
    for (int k = 0; k < 32; k++)
      case (code)
        2'd1:    out[k] = stream[31 + k] ^ stream[25 + k] ^ stream[24 + k];
        2'd2:    out[k] = stream[31 + k] ^ stream[17 + k] ^ stream[16 + k];
        default: out[k] = stream[31 + k] ^ stream[3 + k]  ^ stream[k];
      endcase
    return out;
  endfunction

  function automatic logic [5:0] ones(input logic [31:0] value);
    logic [5:0] sum;
    sum = 6'd0;
    for (int k = 0; k < 32; k++)
      sum = sum + {5'd0, value[k]};
    return sum;
  endfunction

  assign running       = enable && (prbs != 2'd0);
  assign broken        = recurrence_breaks({rx_word, history}, prbs);
  assign mismatch      = rx_word ^ predicted;
  assign mismatch_count = ones(mismatch);
  assign error_sum     = {1'b0, errors} + {27'd0, mismatch_count};
  assign bit_sum       = {1'b0, bits} + 33'd32;

  // ---------------------------------------------------------------------------
  // Lock
  // ---------------------------------------------------------------------------
  // Unlocked, the history follows the received stream. Locked, it follows its
  // own prediction, so that an error is counted once and never propagates.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '1;
      locked  <= 1'b0;
      ignore  <= 3'd0;
      clean   <= 2'd0;
      bad     <= 3'd0;
    end else if (!running || restart) begin
      history <= rx_word[31:1];
      locked  <= 1'b0;
      ignore  <= restart ? 3'(IGNORE_WORDS) : 3'd0;
      clean   <= 2'd0;
      bad     <= 3'd0;
    end else if (ignore != 3'd0) begin
      history <= rx_word[31:1];
      ignore  <= ignore - 3'd1;
    end else if (!locked) begin
      history <= rx_word[31:1];
      if (broken == 32'd0 && rx_word != 32'd0) begin
        clean  <= clean + 2'd1;
        locked <= (32'(clean) + 1 >= LOCK_WORDS);
      end else
        clean  <= 2'd0;
    end else begin
      history <= predicted[31:1];
      if (32'(mismatch_count) >= LOSS_ERRORS) begin
        bad    <= bad + 3'd1;
        locked <= (32'(bad) + 1 < LOSS_WORDS);
      end else
        bad    <= 3'd0;
    end

  // ---------------------------------------------------------------------------
  // Counters
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors <= 32'd0;
      bits   <= 32'd0;
    end else if (clear) begin
      errors <= 32'd0;
      bits   <= 32'd0;
    end else if (running && !restart && ignore == 3'd0 && locked) begin
      errors <= error_sum[32] ? '1 : error_sum[31:0];
      bits   <= bit_sum[32]   ? '1 : bit_sum[31:0];
    end

endmodule
