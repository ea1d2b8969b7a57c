// -----------------------------------------------------------------------------
// tx_predrv.sv        tap select, driver enable and loopback tap
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_predrv (
  input  logic        tick,
  input  logic        pre,
  input  real         pre_at,       // ps, crossing of pre
  input  real         preb_at,      // ps, crossing of preb
  input  logic        main,
  input  real         main_at,
  input  real         mainb_at,
  input  logic        post,
  input  real         post_at,
  input  real         postb_at,
  input  logic [23:0] sel,          // sel[2g+1:2g] of group g: 0 idle, 1 main, 2 pre, 3 post
  input  logic        drv_en,
  input  logic        lb_en,
  output logic [11:0] up_p,         // group g pulls padp up
  output logic [11:0] up_n,         // group g pulls padn up
  output real         up_p_at [12], // ps, bus crossing of the last change
  output real         up_n_at [12],
  output logic [1:0]  up_p_kind [12], // select of the last change, 0 for a sel or drv_en change
  output logic [1:0]  up_n_kind [12],
  output logic        lb_tap,
  output real         lb_tap_at
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // predrv_delay_s[(12 s + g) * 2 + d] runs from the mux output that feeds
  // the bus of group g on pad s (0 padp, 1 padn) for a group pulling up (d 0)
  // or down (d 1), with every group on main. padp's buses take mainb, pre and
  // post, padn's main, preb and postb. A cursor's input stage is slower the more
  // units hang on it, so a group at select r adds predrv_full_slope_s[2 s + d]
  // for each half-unit fully on r's input short of all 66 and
  // predrv_park_slope_s[2 s + d] for each half-unit parked there: a main
  // group's post side stays on post, a post group's main side on main and an
  // idle group's pre side on pre. predrv_idle_delay_s, laid out as
  // predrv_delay_s, runs from a change of drv_en, and is taken for a change of
  // sel as well.
  localparam real UI_PS = tx_lane_pkg::UI_S * 1.0e12;

  real bus_delay [2][12][2];
  real idle_delay [2][12][2];
  real full_slope [2][2];
  real park_slope [2][2];
  real tap_delay;

  initial begin
    for (int s = 0; s < 2; s++)
      for (int g = 0; g < 12; g++)
        for (int d = 0; d < 2; d++) begin
          bus_delay[s][g][d] = tx_params::get_at("predrv_delay_s", (12 * s + g) * 2 + d) * 1.0e12;
          idle_delay[s][g][d] = tx_params::get_at("predrv_idle_delay_s", (12 * s + g) * 2 + d)
                                * 1.0e12;
          assert (bus_delay[s][g][d] > 0.0 && bus_delay[s][g][d] < 2.0 * UI_PS)
            else $fatal(1, "tx_predrv: predrv_delay_s of pad %0d group %0d is %g ps, outside 0 to 2 UI",
                        s, g, bus_delay[s][g][d]);
          assert (idle_delay[s][g][d] > 0.0 && idle_delay[s][g][d] < 2.0 * UI_PS)
            else $fatal(1, "tx_predrv: predrv_idle_delay_s of pad %0d group %0d is %g ps, outside 0 to 2 UI",
                        s, g, idle_delay[s][g][d]);
        end
    for (int s = 0; s < 2; s++)
      for (int d = 0; d < 2; d++) begin
        full_slope[s][d] = tx_params::get_at("predrv_full_slope_s", 2 * s + d) * 1.0e12;
        park_slope[s][d] = tx_params::get_at("predrv_park_slope_s", 2 * s + d) * 1.0e12;
        assert (full_slope[s][d] > -1.0 && full_slope[s][d] < 1.0
                && park_slope[s][d] > -1.0 && park_slope[s][d] < 1.0)
          else $fatal(1, "tx_predrv: load slopes %g and %g ps a half-unit on pad %0d, outside +-1",
                      full_slope[s][d], park_slope[s][d], s);
      end
    tap_delay = tx_params::get("lbtap_delay_s") * 1.0e12;
    assert (tap_delay > 0.0 && tap_delay < tx_lane_pkg::UI_S * 1.0e12)
      else $fatal(1, "tx_predrv: lbtap_delay_s %g ps outside 0 to 1 UI", tap_delay);

    up_p      = tx_lane_pkg::IDLE_HIGH;
    up_n      = tx_lane_pkg::IDLE_HIGH;
    lb_tap    = 1'b0;
    lb_tap_at = 0.0;
    for (int g = 0; g < 12; g++) begin
      up_p_at[g]   = 0.0;
      up_n_at[g]   = 0.0;
      up_p_kind[g] = 2'd0;
      up_n_kind[g] = 2'd0;
    end
  end

  // ---------------------------------------------------------------------------
  // Input stage loads
  // ---------------------------------------------------------------------------
  // full[r] and parked[r] in half-units on the input of select r (1 main,
  // 2 pre, 3 post); the trees follow sel whether or not drv_en is high.
  int full [4];
  int parked [4];

  task automatic count_loads();
    for (int r = 0; r < 4; r++) full[r] = 0;
    for (int g = 0; g < 12; g++) full[sel[2 * g +: 2]] += tx_lane_pkg::half_units(g);
    parked[0] = 0;
    parked[1] = full[3];
    parked[2] = full[0];
    parked[3] = full[1];
  endtask

  function automatic real data_delay(int s, int g, int d, logic [1:0] role);
    real delay;
    delay = bus_delay[s][g][d] + full_slope[s][d] * (full[role] - tx_lane_pkg::TOTAL_HALF)
            + park_slope[s][d] * parked[role];
    assert (delay > 0.0 && delay < 2.0 * UI_PS)
      else $fatal(1, "tx_predrv: pad %0d group %0d at select %0d gets %g ps, outside 0 to 2 UI",
                  s, g, role, delay);
    return delay;
  endfunction

  // ---------------------------------------------------------------------------
  // Group levels
  // ---------------------------------------------------------------------------
  // Pre and post groups drive the inverted cursor. An idle group, and every
  // group while drv_en is low, holds its idle set on both pads, so the pads
  // sit at VDD/2 with no differential level.
  logic [1:0] role_last [12];
  logic       lb_en_last;

  initial begin
    for (int g = 0; g < 12; g++) role_last[g] = 2'd0;
    lb_en_last = 1'b0;
  end

  always @(posedge tick) begin
    count_loads();
    for (int g = 0; g < 12; g++) begin
      logic [1:0] role;
      logic       level_p;
      logic       level_n;
      logic       control;
      real        source_p_at;
      real        source_n_at;
      role = drv_en ? sel[2 * g +: 2] : 2'd0;
      case (role)
        2'd1:    begin level_p = main;  source_p_at = mainb_at; source_n_at = main_at;  end
        2'd2:    begin level_p = !pre;  source_p_at = pre_at;   source_n_at = preb_at;  end
        2'd3:    begin level_p = !post; source_p_at = post_at;  source_n_at = postb_at; end
        default: begin level_p = tx_lane_pkg::IDLE_HIGH[g]; source_p_at = 0.0; source_n_at = 0.0; end
      endcase
      level_n = (role == 2'd0) ? tx_lane_pkg::IDLE_HIGH[g] : !level_p;

      // a data edge keeps the mux crossing, a select change starts now
      control = role != role_last[g] || role == 2'd0;
      if (control) begin
        source_p_at = $realtime;
        source_n_at = $realtime;
      end
      if (level_p != up_p[g]) begin
        up_p[g]      <= level_p;
        up_p_at[g]   <= source_p_at + (control ? idle_delay[0][g][level_p ? 0 : 1]
                                               : data_delay(0, g, level_p ? 0 : 1, role));
        up_p_kind[g] <= control ? 2'd0 : role;
      end
      if (level_n != up_n[g]) begin
        up_n[g]      <= level_n;
        up_n_at[g]   <= source_n_at + (control ? idle_delay[1][g][level_n ? 0 : 1]
                                               : data_delay(1, g, level_n ? 0 : 1, role));
        up_n_kind[g] <= control ? 2'd0 : role;
      end
      role_last[g] = role;
    end

    // loopback tap after the first main stage
    if ((main && lb_en) != lb_tap) begin
      lb_tap    <= main && lb_en;
      lb_tap_at <= ((lb_en == lb_en_last) ? main_at : $realtime) + tap_delay;
    end
    lb_en_last = lb_en;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // The idle groups must split evenly between the high and the low set, both
  // in electrical idle and in the groups that sel leaves idle, or the pads
  // would carry a differential offset.
  function automatic int idle_balance(logic [23:0] select, logic enabled);
    int balance;
    balance = 0;
    for (int g = 0; g < 12; g++)
      if (!enabled || select[2 * g +: 2] == 2'd0)
        balance += tx_lane_pkg::IDLE_HIGH[g] ? tx_lane_pkg::half_units(g)
                                             : -tx_lane_pkg::half_units(g);
    return balance;
  endfunction

  initial
    assert (idle_balance(24'd0, 1'b0) == 0)
      else $fatal(1, "tx_predrv: idle sets differ by %0d half-units", idle_balance(24'd0, 1'b0));

  always @(sel or drv_en)
    if (drv_en)
      assert (idle_balance(sel, drv_en) == 0)
        else $error("tx_predrv: sel %h leaves idle groups unbalanced by %0d half-units", sel,
                    idle_balance(sel, drv_en));

endmodule
