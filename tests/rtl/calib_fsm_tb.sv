`timescale 1ns / 1ps

module calib_fsm_tb;

  localparam int HOLD       = 1800;
  localparam int WAIT       = 1024;
  localparam int GAP        = 16;
  localparam int WINDOW     = 16;
  localparam int GUARD      = 2;
  localparam int WAKE       = 64;
  localparam int STOP_CODE  = 5;
  localparam int LATE_CODE  = 14;
  localparam int CODE_STEP  = GAP + 1 + WINDOW;
  localparam int DONE_CYCLE = HOLD + WAIT + (STOP_CODE + 1) * CODE_STEP + 2;
  localparam int LIMIT      = HOLD + WAIT + 17 * CODE_STEP;
  localparam int WAKE_CYCLE = HOLD + WAIT - WAKE;  // first cycle with cmp_en high
  localparam int FORCED     = 11;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       latch = 1'b0;
  logic       flag;
  logic       late_latch = 1'b0;
  logic       late_flag;
  logic [3:0] code, stuck_code, clean_code, late_code;
  logic       inj, clr, cmp_en, amp_rst, done, cal_fail;
  logic       stuck_inj, stuck_clr, stuck_cmp_en, stuck_amp_rst, stuck_done, stuck_cal_fail;
  logic       clean_inj, clean_clr, clean_cmp_en, clean_amp_rst, clean_done, clean_cal_fail;
  logic       late_inj, late_clr, late_cmp_en, late_amp_rst, late_done, late_cal_fail;
  logic [3:0] forced_code;
  logic       forced_inj, forced_clr, forced_cmp_en, forced_amp_rst, forced_done, forced_cal_fail;
  logic       cal_start = 1'b0;
  logic       tp_req = 1'b0;
  bit         startup = 1'b1;  // start-up checks of the dut, until its requests
  int         forced_done_cycle = -1;
  int         pulses = 0;
  int         late_inj_cycles = 0;
  int         errors = 0;
  int         cycle = 0;
  int         inj_cycles = 0;

  always #25 clk = ~clk;

  // DEVICES UNDER TEST
  calib_fsm dut (
    .clk, .rst_n, .flag, .pd(1'b0), .cal_start, .force_en(1'b0), .force_code(4'd0), .tp_req,
    .code, .inj, .clr, .cmp_en, .amp_rst, .done, .cal_fail
  );

  calib_fsm stuck (
    .clk, .rst_n, .flag(1'b1), .pd(1'b0), .cal_start(1'b0), .force_en(1'b0), .force_code(4'd0),
    .tp_req(1'b0), .code(stuck_code), .inj(stuck_inj), .clr(stuck_clr),
    .cmp_en(stuck_cmp_en), .amp_rst(stuck_amp_rst), .done(stuck_done), .cal_fail(stuck_cal_fail)
  );

  calib_fsm clean (
    .clk, .rst_n, .flag(1'b0), .pd(1'b0), .cal_start(1'b0), .force_en(1'b0), .force_code(4'd0),
    .tp_req(1'b0), .code(clean_code), .inj(clean_inj), .clr(clean_clr),
    .cmp_en(clean_cmp_en), .amp_rst(clean_amp_rst), .done(clean_done), .cal_fail(clean_cal_fail)
  );

  calib_fsm late (
    .clk, .rst_n, .flag(late_flag), .pd(1'b0), .cal_start(1'b0), .force_en(1'b0), .force_code(4'd0),
    .tp_req(1'b0), .code(late_code), .inj(late_inj), .clr(late_clr),
    .cmp_en(late_cmp_en), .amp_rst(late_amp_rst), .done(late_done), .cal_fail(late_cal_fail)
  );

  // Every trial would flag, so a walk in forced mode ends in cal_fail.
  calib_fsm forced (
    .clk, .rst_n, .flag(1'b1), .pd(1'b0), .cal_start(1'b0), .force_en(1'b1), .force_code(4'(FORCED)),
    .tp_req(1'b0), .code(forced_code), .inj(forced_inj), .clr(forced_clr), .cmp_en(forced_cmp_en),
    .amp_rst(forced_amp_rst), .done(forced_done), .cal_fail(forced_cal_fail)
  );

  // LATCH MODEL
  // The flag is delayed by 17 ns so that it lands between clock edges, as the
  // comparator does.
  always @(posedge clk) inj_cycles <= inj ? inj_cycles + 1 : 0;

  always @(posedge clk or posedge clr)
    if (clr) latch <= 1'b0;
    else if (inj && inj_cycles >= 3 && code < STOP_CODE) latch <= 1'b1;

  assign #17 flag = latch;

  always @(posedge clk) late_inj_cycles <= late_inj ? late_inj_cycles + 1 : 0;

  always @(posedge clk or posedge late_clr)
    if (late_clr) late_latch <= 1'b0;
    else if (late_inj && late_inj_cycles >= 3 && late_code < LATE_CODE) late_latch <= 1'b1;

  assign #17 late_flag = late_latch;

  // CHECKS
  task automatic fail(input string text);
    errors++;
    if (errors <= 20) $display("error at cycle %0d: %s", cycle, text);
  endtask

  // cmp_en of a walk with the given number of windows must be high from
  // WAKE_CYCLE until the edge that closes the last window, and low otherwise.
  task automatic check_enable(input string walk, input logic enable, input int windows);
    logic expected;
    expected = (cycle >= WAKE_CYCLE && cycle < HOLD + WAIT + windows * CODE_STEP);
    if (enable !== expected)
      fail($sformatf("%s: cmp_en %b, expected %b", walk, enable, expected));
  endtask

  logic [3:0] code_last;
  logic       inj_last, clr_last, done_last;
  int         since_code = 0;
  int         inj_high = 0;
  int         done_cycle = -1;

  always @(posedge clk) begin
    if (rst_n) begin
      #1;
      cycle++;
      // Icarus 13 returns 1 from $isunknown on a concatenation, so the
      // reduction XOR is used instead.
      if ((^{code, inj, clr, cmp_en, amp_rst, done, cal_fail}) === 1'bx)
        fail("unknown output");
      if (startup) check_enable("guard walk", cmp_en, STOP_CODE + 1);
      if (forced_cmp_en || forced_inj || !forced_clr) fail("walk or comparator wake in forced mode");
      if (forced_done && forced_done_cycle < 0) forced_done_cycle = cycle;
      if (inj && !inj_last) pulses++;
      check_enable("stuck flag", stuck_cmp_en, 16);
      check_enable("clean walk", clean_cmp_en, 1);
      check_enable("walk clean at the top", late_cmp_en, LATE_CODE + 1);
      if ((inj || !clr) && !cmp_en) fail("latch armed with cmp_en low");
      if (code != code_last) begin
        if (inj || inj_last) fail("code changed with inj high");
        since_code = 0;
      end else begin
        since_code++;
      end
      if (inj && !inj_last) begin
        if (clr_last || clr) fail("latch not released before inj");
        if (since_code < GAP) fail($sformatf("inj rose %0d cycles after a code change", since_code));
        inj_high = 0;
      end
      if (inj) inj_high++;
      if (!inj && inj_last) begin
        if (inj_high != WINDOW) fail($sformatf("inj high for %0d cycles", inj_high));
        if (!clr) fail("clr not raised with the falling inj");
      end
      if (!inj && !clr && !(inj_last == 1'b0 && clr_last == 1'b1))
        fail("clr low outside the arming cycle");
      if (startup && done_last && (!done || code != code_last || inj || !clr || cmp_en))
        fail("outputs moved after done");
      if (done && !done_last) done_cycle = cycle;
      code_last = code;
      inj_last  = inj;
      clr_last  = clr;
      done_last = done;
    end
  end

  // SEQUENCE
  initial begin
    repeat (5) @(negedge clk);
    if (code !== 4'd0 || amp_rst !== 1'b1 || inj !== 1'b0 || clr !== 1'b1 ||
        done !== 1'b0 || cal_fail !== 1'b0)
      fail("wrong outputs in reset");
    if ({cmp_en, stuck_cmp_en, clean_cmp_en, late_cmp_en} !== 4'b0000)
      fail("cmp_en high in reset");
    code_last = code;
    inj_last  = inj;
    clr_last  = clr;
    done_last = done;
    rst_n = 1'b1;

    repeat (HOLD - 1) @(negedge clk);
    if (!amp_rst) fail("amp_rst released early");
    @(negedge clk);
    if (amp_rst) fail("amp_rst not released after HOLD cycles");

    wait (stuck_done || cycle > LIMIT);
    repeat (4) @(negedge clk);

    if (!done) fail("done not raised");
    if (done_cycle != DONE_CYCLE) fail($sformatf("done at cycle %0d, expected %0d", done_cycle, DONE_CYCLE));
    if (code != STOP_CODE + GUARD)
      fail($sformatf("code %0d, expected %0d", code, STOP_CODE + GUARD));
    if (cal_fail) fail("cal_fail with a clean code");
    if (!stuck_done || stuck_code != 4'd15 || !stuck_cal_fail)
      fail($sformatf("stuck flag gave code %0d, done %b, cal_fail %b", stuck_code, stuck_done, stuck_cal_fail));
    if (!clean_done || clean_code != 4'd0 || clean_cal_fail)
      fail($sformatf("clean walk gave code %0d, done %b, cal_fail %b", clean_code, clean_done, clean_cal_fail));
    if (!late_done || late_code != 4'd15 || late_cal_fail)
      fail($sformatf("walk clean at %0d gave code %0d, done %b, cal_fail %b",
                     LATE_CODE, late_code, late_done, late_cal_fail));

    if (forced_done_cycle != HOLD + WAIT + 1 || forced_code != 4'(FORCED) || forced_cal_fail)
      fail($sformatf("forced code %0d gave done at cycle %0d, cal_fail %b", forced_code,
                     forced_done_cycle, forced_cal_fail));

    // Test charge and recalibration of the dut
    startup = 1'b0;
    pulses  = 0;
    #7 tp_req = 1'b1;
    repeat (WAKE + CODE_STEP) @(negedge clk);
    tp_req = 1'b0;
    if (pulses != 1 || !done || code != STOP_CODE + GUARD)
      fail($sformatf("test charge gave %0d pulses, done %b, code %0d", pulses, done, code));
    #7 cal_start = 1'b1;
    repeat (4) @(negedge clk);
    cal_start = 1'b0;
    if (done) fail("done not cleared by cal_start");
    wait (done || cycle > 2 * LIMIT);
    if (!done || code != STOP_CODE + GUARD || cal_fail)
      fail($sformatf("recalibration gave code %0d, done %b, cal_fail %b", code, done, cal_fail));

    $display("code = %0d", code);
    $display("done_cycle = %0d", done_cycle);
    $display("stuck_code = %0d", stuck_code);
    $display("clean_code = %0d", clean_code);
    $display("late_code = %0d", late_code);
    $display("forced_done_cycle = %0d", forced_done_cycle);
    if (errors == 0) $display("PASS");
    else $display("FAIL (%0d errors)", errors);
    $finish;
  end

endmodule
