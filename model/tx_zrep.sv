// -----------------------------------------------------------------------------
// tx_zrep.sv          impedance replica and comparator input select
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_zrep (
  input  logic [5:0] zcode_pu,
  input  logic [5:0] zcode_pd,
  input  logic [1:0] zsel,      // 0 pull-up at zq, 1 inner node, 2 both at vref, 3 parked
  output real        inp,
  output real        inn
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  real vdd;
  real rref;
  real pu_g [64];
  real pd_g [64];
  bit  ready = 1'b0;

  initial begin
    vdd  = tx_params::get("vdd");
    rref = tx_params::get("rref_ohm");
    for (int code = 0; code < 64; code++) begin
      pu_g[code] = tx_params::get_at("zrep_pu_g", code);
      pd_g[code] = tx_params::get_at("zrep_pd_g", code);
    end

    assert (vdd > 0.5 && vdd < 1.0)
      else $fatal(1, "tx_zrep: vdd %g V out of range", vdd);
    assert (rref > 0.0)
      else $fatal(1, "tx_zrep: rref_ohm %g must be positive", rref);
    for (int code = 0; code < 64; code++) begin
      assert (pu_g[code] > 0.0 && pu_g[code] < 1.0)
        else $fatal(1, "tx_zrep: zrep_pu_g[%0d] = %g S out of range", code, pu_g[code]);
      assert (pd_g[code] > 0.0 && pd_g[code] < 1.0)
        else $fatal(1, "tx_zrep: zrep_pd_g[%0d] = %g S out of range", code, pd_g[code]);
    end
    ready = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Replica nodes
  // ---------------------------------------------------------------------------
  // Pull-up copy over Rref at the zq pin, and pull-up copy over pull-down copy
  // at the inner node. The tables hold the large-signal conductance at VDD/2.
  // Parked, both copies are off and both comparator inputs are held at vss.
  // current is the supply current of both copies (A).
  real vref;
  real zq;
  real inner;
  real current;

  always @* begin
    vref  = 0.5 * vdd;
    zq    = vdd * pu_g[zcode_pu] / (pu_g[zcode_pu] + 1.0 / rref);
    inner = vdd * pu_g[zcode_pu] / (pu_g[zcode_pu] + pd_g[zcode_pd]);
    if (zsel == 2'd3) begin
      inp     = 0.0;
      inn     = 0.0;
      current = 0.0;
    end else begin
      case (zsel)
        2'd0:    inp = zq;
        2'd1:    inp = inner;
        default: inp = vref;
      endcase
      inn     = vref;
      current = zq / rref + (vdd - inner) * pu_g[zcode_pu];
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  always @(zsel)
    if (ready)
      assert (!$isunknown(zsel))
        else $error("tx_zrep: zsel %b is not a select", zsel);

  always @(zcode_pu or zcode_pd)
    if (ready)
      assert (!$isunknown(zcode_pu) && !$isunknown(zcode_pd))
        else $error("tx_zrep: unknown code pu %b pd %b", zcode_pu, zcode_pd);

endmodule
