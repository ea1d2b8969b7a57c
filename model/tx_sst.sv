// -----------------------------------------------------------------------------
// tx_sst.sv           SST driver as a Thevenin source per pad
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_sst (
  input  logic        tick,
  input  logic [11:0] up_p,
  input  logic [11:0] up_n,
  input  real         up_p_at [12],   // ps, bus crossing of the last change
  input  real         up_n_at [12],
  input  logic [1:0]  up_p_kind [12], // select of the last change, 0 for sel or drv_en
  input  logic [1:0]  up_n_kind [12],
  input  logic [5:0]  zcode_pu,
  input  logic [5:0]  zcode_pd,
  output real         voc_p,          // open-circuit level of padp
  output real         voc_n,
  output real         r_p,            // source resistance of padp
  output real         r_n
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // drv_pu_g and drv_pd_g hold the conductance of a whole pad (33 units) at a
  // pad voltage of VDD/2 for each code. The edge tables hold the share of a
  // pad transition done, every drv_edge_dt_s from drv_edge_lead_s before its
  // 50% crossing, which lies the driver delay after the bus crossing. Each
  // select has its own tables and delay, measured with its groups switching
  // alone (drv_edge_rise, drv_delay_s for main, drv_pre_, drv_post_ and, for a
  // change of sel or drv_en, drv_idle_). A driver delay may be negative,
  // because the legs conduct before the bus is half-way.
  localparam int MAX_EDGE = 256;

  real vdd;
  real pu_g [64];
  real pd_g [64];
  real shape [4][2][MAX_EDGE];  // [select][0 falling, 1 rising]
  int  edge_count;
  real lead_ps;
  real delay_ps [4];

  function automatic string table_name(int kind, string part);
    case (kind)
      0:       return {"drv_idle_", part};
      2:       return {"drv_pre_", part};
      3:       return {"drv_post_", part};
      default: return {"drv_", part};
    endcase
  endfunction

  initial begin
    real dt;
    vdd        = tx_params::get("vdd");
    dt         = tx_params::get("drv_edge_dt_s");
    lead_ps    = tx_params::get("drv_edge_lead_s") * 1.0e12;
    edge_count = tx_params::size("drv_edge_rise");
    for (int code = 0; code < 64; code++) begin
      pu_g[code] = tx_params::get_at("drv_pu_g", code);
      pd_g[code] = tx_params::get_at("drv_pd_g", code);
    end

    assert (vdd > 0.5 && vdd < 1.0)
      else $fatal(1, "tx_sst: vdd %g V out of range", vdd);
    assert (dt > 0.999 * tx_lane_pkg::DT_S && dt < 1.001 * tx_lane_pkg::DT_S)
      else $fatal(1, "tx_sst: drv_edge_dt_s %g s is not the model tick", dt);
    assert (edge_count >= 2 && edge_count <= MAX_EDGE)
      else $fatal(1, "tx_sst: edge table of %0d samples", edge_count);
    assert (lead_ps >= 0.0 && lead_ps < (edge_count - 1) * tx_lane_pkg::DT_PS)
      else $fatal(1, "tx_sst: drv_edge_lead_s %g ps outside the table", lead_ps);
    for (int kind = 0; kind < 4; kind++) begin
      delay_ps[kind] = tx_params::get(table_name(kind, "delay_s")) * 1.0e12;
      assert (delay_ps[kind] > -tx_lane_pkg::UI_S * 1.0e12 && delay_ps[kind] < tx_lane_pkg::UI_S * 1.0e12)
        else $fatal(1, "tx_sst: %s %g ps outside -1 to 1 UI", table_name(kind, "delay_s"),
                    delay_ps[kind]);
      assert (tx_params::size(table_name(kind, "edge_rise")) == edge_count
              && tx_params::size(table_name(kind, "edge_fall")) == edge_count)
        else $fatal(1, "tx_sst: %s and %s hold other than %0d samples",
                    table_name(kind, "edge_rise"), table_name(kind, "edge_fall"), edge_count);
      for (int k = 0; k < edge_count; k++) begin
        shape[kind][0][k] = tx_params::get_at(table_name(kind, "edge_fall"), k);
        shape[kind][1][k] = tx_params::get_at(table_name(kind, "edge_rise"), k);
      end
      for (int d = 0; d < 2; d++)
        assert (shape[kind][d][0] < 0.1 && shape[kind][d][edge_count - 1] > 0.9)
          else $fatal(1, "tx_sst: %s runs from %g to %g of its step",
                      table_name(kind, d ? "edge_rise" : "edge_fall"), shape[kind][d][0],
                      shape[kind][d][edge_count - 1]);
    end
    for (int code = 0; code < 64; code++) begin
      assert (pu_g[code] > 0.0 && pd_g[code] > 0.0)
        else $fatal(1, "tx_sst: conductance at code %0d not positive", code);
      if (code > 0)
        assert (pu_g[code] > pu_g[code - 1] && pd_g[code] > pd_g[code - 1])
          else $fatal(1, "tx_sst: conductance does not rise from code %0d to %0d", code - 1,
                      code);
    end

    // idle level until the first tick
    voc_p = 0.5 * vdd;
    voc_n = 0.5 * vdd;
    r_p   = 2.0 / (pu_g[0] + pd_g[0]);
    r_n   = r_p;
  end

  // ---------------------------------------------------------------------------
  // Group edges
  // ---------------------------------------------------------------------------
  // A change reaches this block on the tick its mux window opens, ahead of its
  // crossing, so each group keeps a short queue of changes. share[s][g] is the
  // fraction of group g of pad s (0 padp, 1 padn) pulled up.
  localparam int QUEUE = 8;

  real  share [2][12];
  real  start [2][12];
  real  begin_ps [2][12];
  logic target [2][12];
  int   kind [2][12];
  logic seen [2][12];
  logic queued_level [2][12][QUEUE];
  real  queued_at [2][12][QUEUE];
  int   queued_kind [2][12][QUEUE];
  int   queued [2][12];
  bit   moving [2][12];            // an edge is still under way
  bit   changed;
  logic [11:0] codes_last;

  // share of a transition done x ps after its table starts
  function automatic real done(int select, logic rising, real x);
    real position;
    int  index;
    position = x / tx_lane_pkg::DT_PS;
    if (position <= 0.0) return 0.0;
    index = int'($floor(position));
    if (index >= edge_count - 1) return 1.0;
    return shape[select][rising][index]
           + (position - index) * (shape[select][rising][index + 1] - shape[select][rising][index]);
  endfunction

  initial
    for (int s = 0; s < 2; s++)
      for (int g = 0; g < 12; g++) begin
        share[s][g]     = tx_lane_pkg::IDLE_HIGH[g] ? 1.0 : 0.0;
        start[s][g]     = share[s][g];
        target[s][g]    = tx_lane_pkg::IDLE_HIGH[g];
        kind[s][g]      = 0;
        seen[s][g]      = tx_lane_pkg::IDLE_HIGH[g];
        begin_ps[s][g]  = 0.0;
        queued[s][g]    = 0;
        moving[s][g]    = 1'b0;
      end
  initial codes_last = 12'hfff;

  // ---------------------------------------------------------------------------
  // Thevenin source
  // ---------------------------------------------------------------------------
  always @(posedge tick) begin
    real g_up [2];
    real g_down [2];
    real unit_up;
    real unit_down;
    real now;
    now     = $realtime;
    changed = {zcode_pd, zcode_pu} != codes_last;
    codes_last = {zcode_pd, zcode_pu};

    for (int s = 0; s < 2; s++)
      for (int g = 0; g < 12; g++) begin
        logic level;
        real  at;
        int   select;
        level  = (s == 0) ? up_p[g] : up_n[g];
        at     = (s == 0) ? up_p_at[g] : up_n_at[g];
        select = (s == 0) ? int'(up_p_kind[g]) : int'(up_n_kind[g]);
        if (level != seen[s][g]) begin
          if (queued[s][g] == QUEUE)
            $fatal(1, "tx_sst: pad %0d group %0d has more than %0d changes in flight", s, g, QUEUE);
          queued_level[s][g][queued[s][g]] = level;
          queued_at[s][g][queued[s][g]]    = at + delay_ps[select];
          queued_kind[s][g][queued[s][g]]  = select;
          queued[s][g]++;
          seen[s][g] = level;
        end

        // start each queued change where its edge table starts
        while (queued[s][g] > 0 && now >= queued_at[s][g][0] - lead_ps) begin
          target[s][g]    = queued_level[s][g][0];
          kind[s][g]      = queued_kind[s][g][0];
          begin_ps[s][g]  = queued_at[s][g][0] - lead_ps;
          start[s][g]     = share[s][g];
          moving[s][g]    = 1'b1;
          for (int i = 1; i < queued[s][g]; i++) begin
            queued_level[s][g][i - 1] = queued_level[s][g][i];
            queued_at[s][g][i - 1]    = queued_at[s][g][i];
            queued_kind[s][g][i - 1]  = queued_kind[s][g][i];
          end
          queued[s][g]--;
        end

        if (moving[s][g]) begin
          real fraction;
          fraction    = done(kind[s][g], target[s][g], now - begin_ps[s][g]);
          share[s][g] = start[s][g] + ((target[s][g] ? 1.0 : 0.0) - start[s][g]) * fraction;
          moving[s][g] = fraction < 1.0;
          changed      = 1'b1;
        end
      end

    // the source is recomputed only while a share or a code moves
    if (changed) begin
      unit_up   = pu_g[zcode_pu] / tx_lane_pkg::TOTAL_HALF;
      unit_down = pd_g[zcode_pd] / tx_lane_pkg::TOTAL_HALF;
      for (int s = 0; s < 2; s++) begin
        g_up[s]   = 0.0;
        g_down[s] = 0.0;
        for (int g = 0; g < 12; g++) begin
          g_up[s]   += tx_lane_pkg::half_units(g) * share[s][g] * unit_up;
          g_down[s] += tx_lane_pkg::half_units(g) * (1.0 - share[s][g]) * unit_down;
        end
      end
      voc_p <= vdd * g_up[0] / (g_up[0] + g_down[0]);
      voc_n <= vdd * g_up[1] / (g_up[1] + g_down[1]);
      r_p   <= 1.0 / (g_up[0] + g_down[0]);
      r_n   <= 1.0 / (g_up[1] + g_down[1]);
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  always @(zcode_pu or zcode_pd)
    assert (!$isunknown(zcode_pu) && !$isunknown(zcode_pd))
      else $error("tx_sst: unknown code pu %b pd %b", zcode_pu, zcode_pd);

endmodule
