// -----------------------------------------------------------------------------
// tx_lane_pkg.sv      time base and driver groups of the lane model
// -----------------------------------------------------------------------------
package tx_lane_pkg;

  // ---------------------------------------------------------------------------
  // Time base
  // ---------------------------------------------------------------------------
  // Every analog quantity of the model is evaluated on one sample tick, 25 a UI.
  localparam real UI_S           = 62.5e-12;
  localparam int  SAMPLES_PER_UI = 25;
  localparam real DT_S           = UI_S / SAMPLES_PER_UI;
  localparam real DT_PS          = DT_S * 1.0e12;
  localparam int  MAX_DELAY      = 127;      // ticks a delay line can hold

  // ---------------------------------------------------------------------------
  // Driver groups
  // ---------------------------------------------------------------------------
  localparam int          GROUPS     = 12;
  localparam int          TOTAL_HALF = 66;
  localparam logic [11:0] IDLE_HIGH  = 12'b0100_0101_0101;   // groups 0, 2, 4, 6, 10

  function automatic int half_units(int group);
    case (group)
      0:       return 16;
      1:       return 12;
      2, 3:    return 8;
      4, 5, 6, 7: return 4;
      8, 9:    return 2;
      default: return 1;
    endcase
  endfunction

  // Delay in whole ticks, at least one because every stage is registered.
  function automatic int ticks(real seconds);
    int count;
    count = int'(seconds / DT_S);
    return (count < 1) ? 1 : count;
  endfunction

endpackage
