// -----------------------------------------------------------------------------
// tx_prbs_step.sv     next 32 bits of a PRBS from its history
// -----------------------------------------------------------------------------
// Recurrences, with s[n] the bit sent at time n:
//   PRBS7   x^7 + x^6 + 1     s[n] = s[n-6] ^ s[n-7]
//   PRBS15  x^15 + x^14 + 1   s[n] = s[n-14] ^ s[n-15]
//   PRBS31  x^31 + x^28 + 1   s[n] = s[n-28] ^ s[n-31]
module tx_prbs_step (
  input  logic [30:0] history,   // history[30] is the latest bit
  input  logic [1:0]  poly,      // 1 PRBS7, 2 PRBS15, 3 PRBS31
  output logic [31:0] bits       // bits[0] is the earliest
);

  function automatic logic [31:0] next_bits(input logic [30:0] past, input logic [1:0] code);
    logic [62:0] stream;
    stream = {32'b0, past};
    for (int k = 0; k < 32; k++)
      case (code)
        2'd1:    stream[31 + k] = stream[25 + k] ^ stream[24 + k];
        2'd2:    stream[31 + k] = stream[17 + k] ^ stream[16 + k];
        default: stream[31 + k] = stream[3 + k]  ^ stream[k];
      endcase
    return stream[62:31];
  endfunction

  assign bits = next_bits(history, poly);

endmodule
