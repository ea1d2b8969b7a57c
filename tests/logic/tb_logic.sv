// -----------------------------------------------------------------------------
// tb_logic.sv         self-checking testbench of tx_logic on the model
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_logic;

  // ===========================================================================
  // Settings
  // ===========================================================================
  localparam realtime CK0_HALF   = 125.0;      // 4 GHz
  localparam int      SETTLE     = 8;
  localparam int      DECISION   = SETTLE + 6;
  localparam int      TRIM_LIMIT = 20 * DECISION + 16;
  localparam int      CAL_LIMIT  = 64 * DECISION + 16;
  localparam int      LB_DELAY   = 43;         // loopback latency in bits, slip 3
  localparam realtime WATCHDOG   = 400.0e6;    // 400 us

  localparam logic [7:0] CTRL = 8'h00, TAPS = 8'h04, ZCODE = 8'h08, TRIM = 8'h0C,
                         STATUS = 8'h10, ERRORS = 8'h14, BITS = 8'h18, SEL = 8'h1C;

  localparam int OFF = 0, RESET = 1, TRIM_STEP = 2, PULLUP = 3, PULLDOWN = 4,
                 DATA = 7, FAILED = 8;

  // group weights in half-units and the idle-high set, kept apart from the map
  localparam int HALF [12] = '{16, 12, 8, 8, 4, 4, 4, 4, 2, 2, 1, 1};
  localparam bit HIGH [12] = '{1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 1, 0};
  localparam int IDLE_HALF [4] = '{0, 4, 8, 16};

  // ===========================================================================
  // Design and models
  // ===========================================================================
  logic        ck0 = 1'b0;
  logic        rst_n = 1'b0;
  logic        ck2g;
  logic        clk_word;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [31:0] tx_word = 32'd0;
  logic [7:0]  d8;
  logic [7:0]  lb = 8'd0;
  logic        cmp, cmp_clk;
  logic [5:0]  trim, zcode_pu, zcode_pd;
  logic [1:0]  zsel;
  logic [23:0] sel;
  logic        drv_en, lb_en;
  real         inp, inn;

  always #(CK0_HALF) ck0 = !ck0;

  tx_ser84 ser84 (
    .d(d8), .ck0(ck0), .ck90(1'b0), .ck180(1'b0), .ck270(1'b0), .rst_n(rst_n),
    .lane_pre(), .lane_main(), .lane_post(), .ck2g(ck2g)
  );

  tx_logic #(.SETTLE(SETTLE)) dut (
    .clk2g(ck2g), .rst_n(rst_n), .clk_word(clk_word),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .tx_word(tx_word), .d8(d8), .lb(lb), .cmp(cmp), .cmp_clk(cmp_clk),
    .trim(trim), .zsel(zsel), .zcode_pu(zcode_pu), .zcode_pd(zcode_pd),
    .sel(sel), .drv_en(drv_en), .lb_en(lb_en)
  );

  int seq_state, seq_status;
  bit seq_locked;
  always_comb begin
    seq_state  = 32'(dut.state);
    seq_status = 32'(dut.status);
    seq_locked = dut.locked;
  end

  tx_zrep zrep (.zcode_pu(zcode_pu), .zcode_pd(zcode_pd), .zsel(zsel), .inp(inp), .inn(inn));

  tx_sacmp sacmp (.inp(inp), .inn(inn), .clk(cmp_clk), .trim(trim), .out(cmp));

  // code map on its own, read out setting by setting
  logic [2:0]  map_pre = 3'd0;
  logic [4:0]  map_post = 5'd0;
  logic [1:0]  map_swing = 2'd0;
  logic [23:0] map_sel;
  logic        map_valid;

  tx_codemap codemap (
    .pre(map_pre), .post(map_post), .swing(map_swing), .sel(map_sel), .valid(map_valid)
  );

  // ===========================================================================
  // Verdict
  // ===========================================================================
  string case_name;
  string first_fault = "";
  int    faults = 0;

  task automatic fault(input string reason);
    if (faults == 0) first_fault = reason;
    faults++;
  endtask

  task automatic verdict(input string detail);
    if (faults == 0) $display("PASS %s: %s", case_name, detail);
    else             $display("FAIL %s: %s (%0d faults)", case_name, first_fault, faults);
    $finish;
  endtask

  initial begin
    #(WATCHDOG);
    fault("watchdog: the case did not finish");
    verdict("");
  end

  // ===========================================================================
  // Loopback stream
  // ===========================================================================
  // d8 is gathered back into serial order on each ck2g fall, as tx_ser84
  // captures it, and returned on lb LB_DELAY bits later. The first two words
  // after lb_en rises are garbage, as from a runt sampler clock. Planted
  // errors flip lb bits at chosen byte counts.
  logic [255:0] serial = '0;
  int unsigned  lb_bytes = 0;
  int           garbage_left = 0;
  logic         lb_en_seen = 1'b0;
  int           seed = 7;
  int unsigned  plant_at [8];
  logic [7:0]   plant_mask [8];
  int           plants = 0;

  // serial position p leaves tx_ser84 from d8[SERIAL_ORDER[p]]
  localparam int SERIAL_ORDER [8] = '{3, 0, 1, 2, 7, 4, 5, 6};

  function automatic logic [7:0] gather(input logic [7:0] lanes);
    logic [7:0] bits;
    for (int p = 0; p < 8; p++) bits[p] = lanes[SERIAL_ORDER[p]];
    return bits;
  endfunction

  bit logging = 1'b0;
  bit bit_log [$];
  bit lb_dead = 1'b0;

  always @(negedge ck2g) begin
    logic [7:0] value;
    serial = {gather(d8), serial[255:8]};
    if (logging)
      for (int p = 0; p < 8; p++) bit_log.push_back(serial[248 + p]);
    value  = serial[248 - LB_DELAY +: 8];
    if (lb_en && !lb_en_seen) garbage_left = 8;
    lb_en_seen = lb_en;
    if (!lb_en || lb_dead)
      value = 8'd0;
    else if (garbage_left > 0) begin
      value = 8'($random(seed));
      garbage_left--;
    end
    for (int i = 0; i < plants; i++)
      if (plant_at[i] == lb_bytes) value = value ^ plant_mask[i];
    lb <= value;
    lb_bytes++;
  end

  // last 32 bits of d8 in serial order follow the recurrence of poly
  function automatic bit stream_ok(input int poly);
    int a, b;
    bit ok;
    case (poly)
      1:       begin a = 6;  b = 7;  end
      2:       begin a = 14; b = 15; end
      default: begin a = 28; b = 31; end
    endcase
    ok = (serial[255:224] != 32'd0);
    for (int n = 224; n < 256; n++)
      if (serial[n] != (serial[n - a] ^ serial[n - b])) ok = 1'b0;
    return ok;
  endfunction

  int cmp_clk_rises = 0;
  always @(posedge cmp_clk) cmp_clk_rises++;

  // the comparator is never clocked on a parked replica
  always @(posedge clk_word) begin
    #20;
    if (zsel === 2'd3 && cmp_clk !== 1'b0)
      fault($sformatf("cmp_clk high with the replica parked at %.3f us", $realtime * 1.0e-6));
  end

  // ===========================================================================
  // APB
  // ===========================================================================
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk_word); #10;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge clk_word); #10;
    penable = 1'b1;
    #10;
    if (pslverr) fault($sformatf("pslverr writing 0x%02h", address));
    if (!pready) fault("pready low");
    @(posedge clk_word); #10;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_access(input logic [7:0] address, output logic [31:0] data, output logic error);
    @(posedge clk_word); #10;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(posedge clk_word); #10;
    penable = 1'b1;
    #10;
    data  = prdata;
    error = pslverr;
    if (!pready) fault("pready low");
    @(posedge clk_word); #10;
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    logic error;
    apb_access(address, data, error);
    if (error) fault($sformatf("pslverr reading 0x%02h", address));
  endtask

  function automatic logic [31:0] ctrl_word(input int mode, input int prbs, input bit idle,
                                            input bit check, input bit start, input bit clear);
    return 32'(start) | (32'(mode) << 1) | (32'(prbs) << 3) | (32'(idle) << 5)
         | (32'(check) << 6) | (32'(clear) << 7);
  endfunction

  // ===========================================================================
  // Helpers
  // ===========================================================================
  task automatic words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  task automatic power_up();
    int rises;
    rises = 0;
    rst_n = 1'b0;
    fork
      begin
        repeat (16) @(posedge ck0);
      end
      begin
        forever begin
          @(posedge ck2g);
          rises++;
        end
      end
    join_any
    disable fork;
    if (rises != 0) fault($sformatf("ck2g ran %0d edges during reset", rises));
    rst_n = 1'b1;
    words(4);
  endtask

  // run the sequencer from start to DATA or FAILED; returns word clocks
  task automatic bring_up(input int mode, input int prbs, input bit check, output int cycles);
    apb_write(CTRL, ctrl_word(mode, prbs, 1'b0, check, 1'b1, 1'b0));
    cycles = 0;
    for (int i = 0; i < 4 * CAL_LIMIT; i++) begin
      @(posedge clk_word);
      cycles++;
      if (i > 2 && (seq_state == DATA || seq_state == FAILED)) break;
    end
  endtask

  // cycles spent in one state until leaving it, counted from its entry
  task automatic time_state(input int target, input int limit, output int cycles, output int next);
    cycles = 0;
    for (int i = 0; i < 4 * CAL_LIMIT && seq_state != target; i++) @(posedge clk_word);
    for (int i = 0; i < 2 * limit && seq_state == target; i++) begin
      @(posedge clk_word);
      cycles++;
    end
    next = int'(seq_state);
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    for (int i = 0; i < limit && !seq_locked; i++) begin
      @(posedge clk_word);
      cycles++;
    end
  endtask

  // zsel 3 for hold word clocks, with no replica current, both comparator
  // inputs at vss and no comparator clock
  task automatic check_parked(input string where, input int hold);
    int rises;
    rises = cmp_clk_rises;
    for (int i = 0; i < hold; i++) begin
      @(posedge clk_word);
      #20;
      if (zsel !== 2'd3) begin
        fault($sformatf("zsel %b %s", zsel, where));
        break;
      end
      if (zrep.current != 0.0 || inp != 0.0 || inn != 0.0) begin
        fault($sformatf("parked replica draws %.3f mA, inputs %.3f V and %.3f V %s",
                        zrep.current * 1.0e3, inp, inn, where));
        break;
      end
    end
    if (cmp_clk_rises != rises)
      fault($sformatf("%0d comparator clocks %s", cmp_clk_rises - rises, where));
  endtask

  // select that the sequencer must drive in each state
  function automatic logic [1:0] expected_zsel(input int state);
    case (state)
      TRIM_STEP: return 2'd2;
      PULLUP:    return 2'd0;
      PULLDOWN:  return 2'd1;
      default:   return 2'd3;
    endcase
  endfunction

  // ===========================================================================
  // Model expectations
  // ===========================================================================
  real vdd, rref, offset, step;
  real pu_g [64];
  real pd_g [64];
  real cmp_v [64];

  // Read once, because every call of the package is expanded where it stands.
  // offset is the threshold at the trim's start code and step the largest
  // step of the trim table.
  task automatic read_params();
    real change;
    vdd  = tx_params::get("vdd");
    rref = tx_params::get("rref_ohm");
    for (int code = 0; code < 64; code++) begin
      pu_g[code]  = tx_params::get_at("zrep_pu_g", code);
      pd_g[code]  = tx_params::get_at("zrep_pd_g", code);
      cmp_v[code] = tx_params::get_at("cmp_threshold_v", code);
    end
    offset = cmp_v[32];
    step   = 0.0;
    for (int code = 1; code < 64; code++) begin
      change = cmp_v[code] - cmp_v[code - 1];
      if (change < 0.0) change = -change;
      if (change > step) step = change;
    end
  endtask

  // first pull-up code whose zq node is above VDD/2 (64 if none)
  function automatic int pullup_crossing();
    for (int code = 0; code < 64; code++)
      if (vdd * pu_g[code] / (pu_g[code] + 1.0 / rref) > 0.5 * vdd) return code;
    return 64;
  endfunction

  // first pull-down code whose inner node is below VDD/2 (64 if none)
  function automatic int pulldown_crossing(input int pu);
    for (int code = 0; code < 64; code++)
      if (vdd * pu_g[pu] / (pu_g[pu] + pd_g[code]) < 0.5 * vdd) return code;
    return 64;
  endfunction

  function automatic real residual_mv(input int code);
    return cmp_v[code] * 1.0e3;
  endfunction

  function automatic real step_mv();
    return step * 1.0e3;
  endfunction

  function automatic int abs_int(input int value);
    return value < 0 ? -value : value;
  endfunction

  // ===========================================================================
  // Cases
  // ===========================================================================
  // cold reset through the divider model, bring-up to a locked checker
  task automatic case_cold_bringup();
    int cycles, lock_cycles, rises;
    realtime released, locked_at;
    logic [31:0] value;
    rst_n = 1'b0;
    rises = 0;
    fork
      repeat (16) @(posedge ck0);
      forever begin
        @(posedge ck2g);
        rises++;
      end
    join_any
    disable fork;
    if (rises != 0) fault($sformatf("ck2g ran %0d edges with rst_n low", rises));
    if (clk_word !== 1'b0) fault("clk_word not low in reset");
    rst_n = 1'b1;
    released = $realtime;
    rises = 0;
    fork
      repeat (6) @(posedge ck0);
      @(posedge ck2g) rises = 1;
    join_any
    disable fork;
    if (rises == 0) fault("ck2g did not start within 6 ck0 cycles of reset release");
    bring_up(2, 1, 1'b1, cycles);
    if (seq_state != DATA) fault($sformatf("state %0d, status %0d after bring-up", seq_state, seq_status));
    if (!drv_en || !lb_en) fault("drv_en or lb_en low in near loopback with the driver on");
    wait_lock(64, lock_cycles);
    if (!seq_locked) fault("checker did not lock");
    locked_at = $realtime;
    words(100);
    apb_read(ERRORS, value);
    if (value != 0) fault($sformatf("%0d errors after lock", value));
    verdict($sformatf("bring-up %0d word clocks, locked %.3f us after reset release, pu %0d pd %0d trim %0d",
                      cycles, (locked_at - released) * 1.0e-6, zcode_pu, zcode_pd, trim));
  endtask

  // full calibration at one corner's parameters
  task automatic case_calibration();
    int cycles, pu_expect, pd_expect;
    real residual;
    power_up();
    bring_up(0, 1, 1'b0, cycles);
    if (seq_state != DATA || seq_status != 0)
      fault($sformatf("state %0d status %0d, expected data", seq_state, seq_status));
    pu_expect = pullup_crossing();
    pd_expect = pulldown_crossing(32'(zcode_pu));
    residual  = residual_mv(32'(trim));
    if (abs_int(int'(zcode_pu) - pu_expect) > 1)
      fault($sformatf("pull-up code %0d, crossing at %0d", zcode_pu, pu_expect));
    if (abs_int(int'(zcode_pd) - pd_expect) > 1)
      fault($sformatf("pull-down code %0d, crossing at %0d", zcode_pd, pd_expect));
    if (residual > step_mv() || residual < -step_mv())
      fault($sformatf("residual offset %.2f mV after trim %0d", residual, trim));
    if (!drv_en || sel == 24'd0) fault("driver not enabled in mission mode");
    verdict($sformatf("pu %0d (crossing %0d), pd %0d (crossing %0d), trim %0d, residual %.2f mV, %0d word clocks",
                      zcode_pu, pu_expect, zcode_pd, pd_expect, trim, residual, cycles));
  endtask

  // calibration that must end in one failed state within its step time-out
  task automatic case_failure(input int failed_state, input int expect_status, input int limit);
    int cycles, next, total;
    power_up();
    apb_write(CTRL, ctrl_word(0, 1, 1'b0, 1'b0, 1'b1, 1'b0));
    time_state(failed_state, limit, cycles, next);
    words(2);
    if (next != FAILED) fault($sformatf("left state %0d for %0d, not the failed state", failed_state, next));
    if (seq_status != expect_status) fault($sformatf("status %0d, expected %0d", seq_status, expect_status));
    if (cycles > limit) fault($sformatf("%0d word clocks in the step, time-out %0d", cycles, limit));
    if (drv_en || sel != 24'd0) fault("driver enabled after a failed calibration");
    check_parked("after the failed step", 40);
    verdict($sformatf("status %0d after %0d word clocks in state %0d (time-out %0d), replica parked",
                      seq_status, cycles, failed_state, limit));
  endtask

  // a step held past its time-out with a decision in flight
  task automatic case_step_timeout();
    int rises;
    power_up();
    apb_write(CTRL, ctrl_word(0, 1, 1'b0, 1'b0, 1'b1, 1'b0));
    for (int i = 0; i < 64 && seq_state != TRIM_STEP; i++) @(posedge clk_word);
    if (seq_state != TRIM_STEP) fault("trim step not reached");

    // the first decision of the trim waits SETTLE word clocks for cmp_clk
    words(3);
    #20;
    rises = cmp_clk_rises;
    if (!dut.seq.decide.busy || cmp_clk) fault("no decision waiting for its clock");
    force dut.seq.cycles = 16'(TRIM_LIMIT);
    @(posedge clk_word);
    #20;
    release dut.seq.cycles;
    if (seq_state != FAILED || seq_status != 5)
      fault($sformatf("state %0d status %0d after the time-out, expected status 5", seq_state, seq_status));
    check_parked("after the time-out", 2 * DECISION);
    if (cmp_clk_rises != rises) fault("the decision in flight clocked the comparator");
    verdict($sformatf("status %0d, decision in flight aborted, replica parked for %0d word clocks",
                      seq_status, 2 * DECISION));
  endtask

  // zsel through bring-up, then in data, idle, wake and every mode
  task automatic case_replica_park();
    int cycles, wrong;
    int held [4] = '{0, 0, 0, 0};
    logic [5:0] pu, pd, trimmed;
    power_up();
    check_parked("after reset", 8);

    apb_write(CTRL, ctrl_word(0, 1, 1'b0, 1'b0, 1'b1, 1'b0));
    wrong = 0;
    for (cycles = 0; cycles < 4 * CAL_LIMIT; cycles++) begin
      @(posedge clk_word);
      #20;
      held[zsel]++;
      if (zsel !== expected_zsel(seq_state)) begin
        if (wrong == 0) fault($sformatf("zsel %b in state %0d", zsel, seq_state));
        wrong++;
      end
      if ((zsel == 2'd3) != (zrep.current == 0.0))
        fault($sformatf("replica current %.3f mA at zsel %b", zrep.current * 1.0e3, zsel));
      if (cycles > 2 && (seq_state == DATA || seq_state == FAILED)) break;
    end
    if (seq_state != DATA) fault($sformatf("state %0d status %0d after bring-up", seq_state, seq_status));
    if (held[0] == 0 || held[1] == 0 || held[2] == 0) fault("a calibration step left the replica parked");
    check_parked("in data", 20);
    pu = zcode_pu; pd = zcode_pd; trimmed = trim;

    apb_write(CTRL, ctrl_word(0, 1, 1'b1, 1'b0, 1'b0, 1'b0));
    check_parked("in idle", 50);
    apb_write(CTRL, ctrl_word(0, 1, 1'b0, 1'b0, 1'b0, 1'b0));
    check_parked("after wake", 20);
    if (!drv_en) fault("driver off after wake");
    if (zcode_pu != pu || zcode_pd != pd || trim != trimmed) fault("codes changed over idle and wake");

    for (int mode = 1; mode < 4; mode++) begin
      apb_write(CTRL, ctrl_word(mode, 1, 1'b0, 1'b1, 1'b0, 1'b0));
      check_parked($sformatf("in mode %0d", mode), 20);
    end
    verdict($sformatf("zsel 2, 0, 1 for %0d, %0d, %0d word clocks, parked in the other %0d of bring-up, %s",
                      held[2], held[0], held[1], held[3],
                      "after reset, in data, idle, wake and modes 1 to 3"));
  endtask

  // trim alone against the offset in the parameters
  task automatic case_trim(input bit expect_end);
    int cycles;
    real residual;
    power_up();
    apb_write(ZCODE, 32'h0001_1818);
    bring_up(0, 1, 1'b0, cycles);
    residual = residual_mv(32'(trim));
    if (expect_end) begin
      if (seq_state != FAILED || seq_status != 1)
        fault($sformatf("state %0d status %0d, expected trim end (status 1)", seq_state, seq_status));
      check_parked("after the trim end", 40);
    end else begin
      if (seq_state != DATA) fault($sformatf("state %0d status %0d", seq_state, seq_status));
      if (residual > step_mv() || residual < -step_mv())
        fault($sformatf("residual %.2f mV at trim %0d for an offset of %.2f mV", residual, trim, offset * 1.0e3));
      if (zcode_pu != 6'h18 || zcode_pd != 6'h18) fault("override codes not kept");
    end
    verdict($sformatf("offset %.2f mV, trim %0d, residual %.2f mV, status %0d",
                      offset * 1.0e3, trim, residual, seq_status));
  endtask

  // planted errors on lb in near loopback, driver off
  task automatic case_prbs_errors(input int prbs);
    int cycles, lock_cycles, planted;
    int unsigned base;
    logic [31:0] errors, bits, status;
    realtime cleared, done;
    power_up();
    apb_write(TRIM, 32'h0000_0120);
    apb_write(ZCODE, 32'h0001_1818);
    bring_up(1, prbs, 1'b1, cycles);
    if (seq_state != DATA) fault($sformatf("state %0d status %0d", seq_state, seq_status));
    if (drv_en || !lb_en) fault("near loopback with the driver off needs drv_en low, lb_en high");
    wait_lock(64, lock_cycles);
    if (!seq_locked) fault($sformatf("checker did not lock within %0d word clocks", lock_cycles));
    apb_write(CTRL, ctrl_word(1, prbs, 1'b0, 1'b1, 1'b0, 1'b1));
    cleared = $realtime;
    base = lb_bytes;
    plant_at[0] = base + 10;  plant_mask[0] = 8'h01;
    plant_at[1] = base + 30;  plant_mask[1] = 8'h81;
    plant_at[2] = base + 31;  plant_mask[2] = 8'h10;
    plant_at[3] = base + 80;  plant_mask[3] = 8'h07;
    plant_at[4] = base + 200; plant_mask[4] = 8'h40;
    plant_at[5] = base + 203; plant_mask[5] = 8'hff;
    plants = 6;
    planted = 1 + 2 + 1 + 3 + 1 + 8;
    words(80);
    apb_read(ERRORS, errors);
    apb_read(BITS, bits);
    done = $realtime;
    apb_read(STATUS, status);
    if (errors != planted) fault($sformatf("%0d errors counted, %0d planted", errors, planted));
    if (!status[13]) fault("lock lost");
    if (bits == 0 || bits % 32 != 0 || bits > 32 * 90 || bits < 32 * 70)
      fault($sformatf("%0d bits compared over about 80 words", bits));
    verdict($sformatf("PRBS%0d, %0d of %0d planted errors counted in %0d bits, lock after %0d words",
                      prbs == 1 ? 7 : prbs == 2 ? 15 : 31, errors, planted, bits, lock_cycles));
  endtask

  // a dead loopback drops the lock, and the checker locks again after it
  task automatic case_lock_loss();
    int cycles, lock_cycles, lost;
    logic [31:0] errors;
    power_up();
    apb_write(TRIM, 32'h0000_0120);
    apb_write(ZCODE, 32'h0001_1818);
    bring_up(1, 1, 1'b1, cycles);
    wait_lock(64, lock_cycles);
    if (!seq_locked) fault("checker did not lock");
    apb_write(CTRL, ctrl_word(1, 1, 1'b0, 1'b1, 1'b0, 1'b1));
    lb_dead = 1'b1;
    lost = 0;
    for (int i = 1; i <= 16; i++) begin
      @(posedge clk_word);
      if (!seq_locked) begin
        lost = i;
        break;
      end
    end
    if (lost == 0) fault("lock held with lb stuck at 0");
    apb_read(ERRORS, errors);
    if (errors < 32) fault($sformatf("only %0d errors counted before the lock dropped", errors));
    lb_dead = 1'b0;
    words(4);
    wait_lock(64, lock_cycles);
    if (!seq_locked) fault("checker did not lock again");
    verdict($sformatf("lock dropped %0d word clocks after lb stopped, %0d errors counted, locked again after %0d",
                      lost, errors, lock_cycles));
  endtask

  // digital loopback of each polynomial, error-free
  task automatic case_digital_loopback();
    int cycles, lock_cycles;
    logic [31:0] errors, bits;
    string detail = "";
    power_up();
    apb_write(TRIM, 32'h0000_0120);
    apb_write(ZCODE, 32'h0001_1818);
    bring_up(3, 1, 1'b1, cycles);
    if (lb_en) fault("lb_en high in digital loopback");
    for (int prbs = 1; prbs <= 3; prbs++) begin
      apb_write(CTRL, ctrl_word(3, prbs, 1'b0, 1'b1, 1'b0, 1'b1));
      wait_lock(64, lock_cycles);
      if (!seq_locked) fault($sformatf("PRBS mode %0d did not lock", prbs));
      apb_write(CTRL, ctrl_word(3, prbs, 1'b0, 1'b1, 1'b0, 1'b1));
      words(200);
      apb_read(ERRORS, errors);
      apb_read(BITS, bits);
      if (errors != 0) fault($sformatf("PRBS mode %0d: %0d errors", prbs, errors));
      if (bits < 32 * 190) fault($sformatf("PRBS mode %0d: only %0d bits compared", prbs, bits));
      detail = {detail, $sformatf("PRBS mode %0d %0d errors in %0d bits; ", prbs, errors, bits)};
    end
    verdict(detail);
  endtask

  // reset values, write and read of every register, unmapped addresses
  task automatic case_registers();
    logic [31:0] value;
    logic        error;
    logic [7:0]  unmapped [5] = '{8'h20, 8'h24, 8'h40, 8'hFC, 8'h02};
    logic [7:0]  readonly [4] = '{STATUS, ERRORS, BITS, SEL};
    logic [31:0] expect_reset [8] = '{32'h0, 32'h0, 32'h0, 32'h20, 32'h0, 32'h0, 32'h0, 32'h0};
    int checks = 0;
    power_up();

    for (int r = 0; r < 8; r++) begin
      apb_read(8'(4 * r), value);
      checks++;
      if (value != expect_reset[r])
        fault($sformatf("reset value of 0x%02h is 0x%08h, expected 0x%08h", 4 * r, value, expect_reset[r]));
    end

    // read-write registers, each field and then all ones
    apb_write(CTRL, 32'h0000_007E);
    apb_read(CTRL, value); checks++;
    if (value != 32'h7E) fault($sformatf("CTRL reads 0x%08h after 0x7E", value));
    apb_write(CTRL, 32'hFFFF_FF7E);
    apb_read(CTRL, value); checks++;
    if (value != 32'h7E) fault($sformatf("CTRL reads 0x%08h, reserved bits set", value));
    apb_write(CTRL, 32'h0000_0000);
    apb_read(CTRL, value); checks++;
    if (value != 32'h0) fault($sformatf("CTRL reads 0x%08h after 0", value));

    apb_write(TAPS, 32'h0001_0203);
    apb_read(TAPS, value); checks++;
    if (value != 32'h0001_0203) fault($sformatf("TAPS reads 0x%08h after 0x00010203", value));
    apb_write(TAPS, 32'hFFFF_FFFF);
    apb_read(TAPS, value); checks++;
    if (value != 32'h0003_1F07) fault($sformatf("TAPS reads 0x%08h after all ones", value));
    apb_write(TAPS, 32'h0000_0000);

    apb_write(ZCODE, 32'h0001_2A15);
    apb_read(ZCODE, value); checks++;
    if (value != 32'h0001_2A15) fault($sformatf("ZCODE reads 0x%08h after 0x00012A15", value));
    if (zcode_pu != 6'h15 || zcode_pd != 6'h2A) fault("ZCODE write not on the code outputs");
    apb_write(ZCODE, 32'hFFFF_FFFF);
    apb_read(ZCODE, value); checks++;
    if (value != 32'h0001_3F3F) fault($sformatf("ZCODE reads 0x%08h after all ones", value));
    apb_write(ZCODE, 32'h0000_0A05);
    apb_read(ZCODE, value); checks++;
    if (value != 32'h0000_0A05) fault($sformatf("ZCODE reads 0x%08h after 0x00000A05", value));

    apb_write(TRIM, 32'h0000_0111);
    apb_read(TRIM, value); checks++;
    if (value != 32'h0000_0111) fault($sformatf("TRIM reads 0x%08h after 0x111", value));
    if (trim != 6'h11) fault("TRIM write not on the trim output");
    apb_write(TRIM, 32'hFFFF_FFFF);
    apb_read(TRIM, value); checks++;
    if (value != 32'h0000_013F) fault($sformatf("TRIM reads 0x%08h after all ones", value));
    apb_write(TRIM, 32'h0000_0020);

    // read-only registers ignore writes
    foreach (readonly[i]) begin
      logic [31:0] previous;
      apb_read(readonly[i], previous);
      apb_write(readonly[i], ~previous);
      apb_read(readonly[i], value); checks++;
      if (value != previous)
        fault($sformatf("read-only 0x%02h took a write (0x%08h, was 0x%08h)", readonly[i], value, previous));
    end

    // unmapped addresses
    foreach (unmapped[i]) begin
      apb_access(unmapped[i], value, error); checks++;
      if (!error) fault($sformatf("no pslverr at 0x%02h", unmapped[i]));
      if (value != 0) fault($sformatf("unmapped 0x%02h reads 0x%08h", unmapped[i], value));
    end

    // self-clearing bits
    apb_write(ZCODE, 32'h0001_1818);
    apb_write(TRIM, 32'h0000_0120);
    apb_write(CTRL, ctrl_word(3, 1, 1'b0, 1'b1, 1'b1, 1'b1));
    apb_read(CTRL, value); checks++;
    if (value != ctrl_word(3, 1, 1'b0, 1'b1, 1'b0, 1'b0))
      fault($sformatf("CTRL reads 0x%08h, start and clear must clear themselves", value));
    words(40);
    apb_read(STATUS, value); checks++;
    if (value[3:0] != 4'(DATA)) fault($sformatf("STATUS state %0d after start with overrides", value[3:0]));
    apb_read(SEL, value); checks++;
    if (value != 32'h0) fault("SEL not zero with the driver off");

    verdict($sformatf("%0d register checks", checks));
  endtask

  // wake from idle with codes kept, at the logic's boundary
  task automatic case_wake();
    int cycles, wake, rises;
    logic [5:0] pu, pd, trimmed;
    logic [23:0] sel_kept;
    power_up();
    apb_write(TAPS, 32'h0000_1401);
    bring_up(0, 1, 1'b0, cycles);
    if (seq_state != DATA) fault($sformatf("state %0d status %0d ahead of idle", seq_state, seq_status));
    words(20);
    pu = zcode_pu; pd = zcode_pd; trimmed = trim; sel_kept = sel;
    if (!drv_en || sel_kept == 24'd0) fault("driver not on previous idle");

    apb_write(CTRL, ctrl_word(0, 1, 1'b1, 1'b0, 1'b0, 1'b0));
    words(2);
    if (drv_en || sel != 24'd0) fault("idle left the driver on");
    rises = cmp_clk_rises;
    words(50);

    apb_write(CTRL, ctrl_word(0, 1, 1'b0, 1'b0, 1'b0, 1'b0));
    wake = 0;
    for (int i = 1; i <= 64; i++) begin
      @(posedge clk_word);
      #20;
      if (drv_en && sel == sel_kept && zcode_pu == pu && zcode_pd == pd && trim == trimmed
          && stream_ok(1)) begin
        wake = i;
        break;
      end
    end
    if (wake == 0 || wake > 32) fault($sformatf("first good word after %0d word clocks", wake));

    // a good word must start a good stream, not match by chance
    for (int i = 0; i < 32; i++) begin
      @(posedge clk_word);
      #20;
      if (!stream_ok(1) || !drv_en) begin
        fault($sformatf("d8 stream broken %0d word clocks after the first good word", i + 1));
        break;
      end
    end
    if (cmp_clk_rises != rises) fault("the comparator was clocked during idle or wake");
    if (seq_state != DATA) fault("sequencer left data during idle");
    verdict($sformatf("first error-free word %0d word clocks after the idle bit cleared, codes pu %0d pd %0d trim %0d kept",
                      wake, pu, pd, trimmed));
  endtask

  // tx_word leaves d8 bit 0 first, word after word
  task automatic case_serial_order();
    logic [31:0] sent [$];
    logic [31:0] value;
    int start, first, matched;
    power_up();
    start_mission(0);
    logging = 1'b1;
    for (int k = 0; k < 48; k++) begin
      @(posedge clk_word);
      #10;
      value   = {8'(k) ^ 8'hA5, ~8'(k), 8'(3 * k + 1), 8'(k)};
      tx_word = value;
      sent.push_back(value);
    end
    words(8);
    logging = 1'b0;

    // find the first sent word in the stream, then compare word by word
    start = -1;
    first = -1;
    for (int s = 0; s + 32 <= bit_log.size() && start < 0; s++)
      for (int j = 0; j < 8 && start < 0; j++) begin
        matched = 1;
        for (int b = 0; b < 32; b++)
          if (bit_log[s + b] != sent[j][b]) matched = 0;
        if (matched == 1) begin
          start = s;
          first = j;
        end
      end
    matched = 0;
    if (start < 0)
      fault("no sent word found in the d8 stream");
    else
      for (int j = first; j < sent.size() && start + 32 * (j - first + 1) <= bit_log.size(); j++) begin
        for (int b = 0; b < 32; b++)
          if (bit_log[start + 32 * (j - first) + b] != sent[j][b]) begin
            fault($sformatf("word %0d bit %0d differs in the d8 stream", j, b));
            break;
          end
        matched++;
      end
    if (matched < 40) fault($sformatf("only %0d words compared", matched));
    verdict($sformatf("%0d words of tx_word found in order on d8, bit 0 first", matched));
  endtask

  // setting weights summed from sel, independent of the map
  task automatic weigh(input logic [23:0] bits, output int pre, output int main,
                       output int post, output int high, output int low);
    pre = 0; main = 0; post = 0; high = 0; low = 0;
    for (int g = 0; g < 12; g++)
      case (bits[2 * g +: 2])
        2'd0: if (HIGH[g]) high += HALF[g]; else low += HALF[g];
        2'd1: main += HALF[g];
        2'd2: pre  += HALF[g];
        default: post += HALF[g];
      endcase
  endtask

  function automatic bit buildable(input int pre, input int post, input int swing);
    int main;
    main = 66 - 2 * pre - post - 2 * IDLE_HALF[swing];
    return main >= 0 && main > post;
  endfunction

  task automatic check_setting(input int pre, input int post, input int swing,
                               input logic [23:0] previous, output logic [23:0] now);
    logic [31:0] status, value;
    int w_pre, w_main, w_post, w_high, w_low, main;
    apb_write(TAPS, 32'(pre) | (32'(post) << 8) | (32'(swing) << 16));
    words(3);
    apb_read(STATUS, status);
    apb_read(SEL, value);
    now = value[23:0];
    main = 66 - 2 * pre - post - 2 * IDLE_HALF[swing];
    if (buildable(pre, post, swing)) begin
      weigh(now, w_pre, w_main, w_post, w_high, w_low);
      if (status[12]) fault($sformatf("pre %0d post %0d swing %0d flagged", pre, post, swing));
      if (w_pre != 2 * pre || w_post != post || w_main != main
          || w_high != IDLE_HALF[swing] || w_low != IDLE_HALF[swing])
        fault($sformatf("pre %0d post %0d swing %0d gives pre %0d main %0d post %0d idle %0d/%0d half-units",
                        pre, post, swing, w_pre, w_main, w_post, w_high, w_low));
    end else begin
      if (!status[12]) fault($sformatf("pre %0d post %0d swing %0d not flagged", pre, post, swing));
      if (now != previous) fault($sformatf("pre %0d post %0d swing %0d applied", pre, post, swing));
    end
  endtask

  task automatic start_mission(input int prbs);
    int cycles;
    apb_write(TRIM, 32'h0000_0120);
    apb_write(ZCODE, 32'h0001_1818);
    bring_up(0, prbs, 1'b0, cycles);
    if (seq_state != DATA) fault($sformatf("state %0d status %0d", seq_state, seq_status));
  endtask

  // an invalid setting is flagged and the previous one stays
  task automatic case_invalid_taps();
    logic [23:0] a, b, c;
    logic [31:0] status;
    power_up();
    start_mission(1);
    check_setting(2, 6, 1, 24'd0, a);
    check_setting(7, 31, 3, a, b);      // main weight negative
    if (b != a) fault("negative main weight applied");
    check_setting(0, 31, 2, a, b);      // main 19 half-units, not above post
    if (b != a) fault("main not above post applied");
    apb_read(STATUS, status);
    if (!status[12]) fault("flag not set after an invalid setting");
    check_setting(1, 20, 0, a, c);
    apb_read(STATUS, status);
    if (status[12]) fault("flag still set after a valid setting");
    if (c == a) fault("valid setting after an invalid one not applied");
    verdict($sformatf("sel 0x%06h kept over two invalid settings, 0x%06h applied next", a, c));
  endtask

  // every setting against the sum of its group weights
  task automatic case_codemap();
    logic [23:0] previous, now;
    int applied = 0, flagged = 0;
    power_up();
    start_mission(1);
    apb_write(TAPS, 32'h0);
    words(3);
    previous = sel;
    for (int swing = 0; swing < 4; swing++)
      for (int pre = 0; pre < 8; pre++)
        for (int post = 0; post < 32; post++) begin
          check_setting(pre, post, swing, previous, now);
          if (buildable(pre, post, swing)) applied++; else flagged++;
          previous = now;
        end
    verdict($sformatf("%0d settings applied, %0d flagged", applied, flagged));
  endtask

  // every setting of the map, compared by the bench with benches/codemap.py
  task automatic case_codemap_equivalence();
    for (int swing = 0; swing < 4; swing++)
      for (int pre = 0; pre < 8; pre++)
        for (int post = 0; post < 32; post++) begin
          map_swing = 2'(swing);
          map_pre   = 3'(pre);
          map_post  = 5'(post);
          #1;
          $display("MAP %0d %0d %0d %b %06h", swing, pre, post, map_valid, map_sel);
        end
    $display("MAP END");
    $finish;
  endtask

  // ===========================================================================
  // Case select
  // ===========================================================================
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL no_case: no +case=NAME given");
      $finish;
    end
    read_params();
    case (case_name)
      "cold_bringup":        case_cold_bringup();
      "calibration_tt",
      "calibration_ss",
      "calibration_ff":      case_calibration();
      "rref_open":           case_failure(PULLUP, 3, CAL_LIMIT);
      "rref_short":          case_failure(PULLUP, 3, CAL_LIMIT);
      "pulldown_end":        case_failure(PULLDOWN, 4, CAL_LIMIT);
      "cmp_stuck_low",
      "cmp_stuck_high":      case_failure(TRIM_STEP, 2, TRIM_LIMIT);
      "step_timeout":        case_step_timeout();
      "replica_park":        case_replica_park();
      "trim_positive",
      "trim_negative",
      "trim_reversed":       case_trim(1'b0);
      "trim_end":            case_trim(1'b1);
      "prbs7_errors":        case_prbs_errors(1);
      "prbs15_errors":       case_prbs_errors(2);
      "prbs31_errors":       case_prbs_errors(3);
      "digital_loopback":    case_digital_loopback();
      "registers":           case_registers();
      "wake":                case_wake();
      "invalid_taps":        case_invalid_taps();
      "codemap":             case_codemap();
      "codemap_equivalence": case_codemap_equivalence();
      "serial_order":        case_serial_order();
      "lock_loss":           case_lock_loss();
      default: begin
        $display("FAIL %s: unknown case", case_name);
        $finish;
      end
    endcase
  end

endmodule
