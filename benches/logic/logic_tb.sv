`timescale 1ns / 1ps

// Self-checking testbench of calib_fsm around a behavioural channel.
module logic_tb;

  parameter int HOLD   = 1800;
  parameter int WAIT   = 1024;
  parameter int GAP    = 16;
  parameter int WINDOW = 16;
  parameter int GUARD  = 2;
  parameter int WAKE   = 64;

  localparam real PERIOD  = 50.0;                   // ns, 20 MHz
  localparam real RAMP_NS = 0.875 * WAIT * PERIOD;  // ends inside WAIT
  localparam int  STEP    = GAP + 1 + WINDOW;       // cycles per trial code
  localparam int  ARRIVAL = 32000;                  // ps after the inj edge
  localparam int  PRINTED = 40;                     // failure lines printed

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       flag;
  logic [3:0] code;
  logic       inj, clr, cmp_en, amp_rst, done, cal_fail;
  int         first_clean = 0;
  int         arrival_ps = ARRIVAL;

  always #(PERIOD / 2) clk = ~clk;

  // DEVICE UNDER TEST
  calib_fsm #(
    .HOLD(HOLD), .WAIT(WAIT), .GAP(GAP), .WINDOW(WINDOW), .GUARD(GUARD), .WAKE(WAKE)
  ) dut (
    .clk, .rst_n, .flag, .code, .inj, .clr, .cmp_en, .amp_rst, .done, .cal_fail
  );

  channel_model #(.RAMP_NS(RAMP_NS)) channel (
    .code, .inj, .clr, .cmp_en, .amp_rst, .first_clean, .arrival_ps, .flag
  );

  // FAILURE COUNT
  // A check that fails is counted once in each scenario, however many cycles
  // it fails on, and only its first occurrence is printed.
  int    failures = 0;
  string scenario = "start";
  int    cycle = 0;
  string failed[$];  // checks failed in this scenario

  task automatic begin_scenario(input string name);
    scenario = name;
    failed.delete();
  endtask

  task automatic fail(input string check, input string detail = "");
    string text;
    foreach (failed[i]) if (failed[i] == check) return;
    failed.push_back(check);
    failures++;
    text = check;
    if (detail != "") text = {check, " (", detail, ")"};
    if (failures <= PRINTED) $display("fail: %s, cycle %0d: %s", scenario, cycle, text);
  endtask

  function automatic bit known(input logic [9:0] bits);
    foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // MONITOR
  // Outputs are sampled on the falling clock edge, half a period after the
  // registers move. cycle counts rising edges since rst_n was released.
  bit         watching = 1'b0;
  logic [3:0] code_last;
  logic       inj_last, clr_last, done_last, fail_last;
  int         since_code, inj_high, windows, done_cycle, release_cycle;

  task automatic monitor_start();
    cycle         = 0;
    code_last     = code;
    inj_last      = inj;
    clr_last      = clr;
    done_last     = done;
    fail_last     = cal_fail;
    since_code    = 0;
    inj_high      = 0;
    windows       = 0;
    done_cycle    = -1;
    release_cycle = -1;
    watching      = 1'b1;
  endtask

  always @(negedge clk) begin
    if (watching && rst_n === 1'b1) begin
      cycle++;

      if (!known({code, inj, clr, cmp_en, amp_rst, done, cal_fail})) begin
        fail("unknown output", $sformatf("code %b inj %b clr %b cmp_en %b amp_rst %b done %b cal_fail %b",
                                          code, inj, clr, cmp_en, amp_rst, done, cal_fail));
      end else begin
        // Start-up hold and wait
        if (amp_rst !== (cycle < HOLD))
          fail($sformatf("amp_rst not high for exactly HOLD = %0d cycles", HOLD),
               $sformatf("amp_rst %b", amp_rst));
        if (amp_rst && (code != 4'd0 || inj || !clr || cmp_en))
          fail("code, inj, clr or cmp_en moved while amp_rst is high");
        if (!clr && release_cycle < 0) begin
          release_cycle = cycle;
          if (cycle < HOLD + WAIT)
            fail("clr released before WAIT has passed",
                 $sformatf("%0d cycles after amp_rst fell", cycle - HOLD));
          if (channel.unsettled())
            fail("clr released while the channel output is still ramping");
        end

        // Code changes
        if (code != code_last) begin
          if (inj || inj_last) fail("code moved with inj high", $sformatf("%0d to %0d", code_last, code));
          if (done || done_last) fail("code moved with done high");
          since_code = 0;
        end else begin
          since_code++;
        end

        // Test windows
        if (inj && !inj_last) begin
          windows++;
          inj_high = 0;
          if (clr_last) fail("clr not released one cycle ahead of inj");
          if (since_code < GAP && windows > 1)
            fail("inj rose less than GAP cycles after a code change",
                 $sformatf("%0d cycles", since_code));
          if (code != 4'(windows - 1))
            fail("trial codes not walked up from 0", $sformatf("window %0d tests code %0d", windows, code));
          if (done) fail("inj rose after done");
        end
        if (inj) begin
          inj_high++;
          if (clr) fail("clr high inside the inj window");
        end
        if (!inj && inj_last) begin
          if (inj_high != WINDOW) fail("inj not high for WINDOW cycles", $sformatf("%0d cycles", inj_high));
          if (!clr) fail("clr not raised with the falling inj");
        end
        if (!inj && !clr && !(inj_last == 1'b0 && clr_last == 1'b1))
          fail("clr low outside the arming cycle and the inj window");
        if (!inj_last && !clr_last && !inj)
          fail("arming cycle not followed by inj");

        // Comparator power
        if ((inj || !clr) && !cmp_en) fail("cmp_en low while a window is open");
        if (!clr && channel.waking) fail("latch released while the comparator is still waking");
        if (done && cmp_en) fail("cmp_en high in run mode");

        // Result
        if (done && !done_last) done_cycle = cycle;
        if (done_last && !done) fail("done fell");
        if (done_last && (code != code_last || cal_fail != fail_last || inj || !clr || cmp_en || amp_rst))
          fail("outputs moved after done");
        if (cal_fail && !fail_last && (inj || windows < 16))
          fail("cal_fail raised before code 15 was tested", $sformatf("after %0d windows", windows));
        if (fail_last && !cal_fail) fail("cal_fail fell without a reset");
      end

      code_last    = code;
      inj_last     = inj;
      clr_last     = clr;
      done_last    = done;
      fail_last    = cal_fail;
    end
  end

  // RESET
  // rst_n is asserted and released a quarter period after a falling edge, away
  // from both clock edges. The outputs must take their reset values at once,
  // with no clock edge in between.
  task automatic check_reset_values(input string when);
    if (code !== 4'd0 || inj !== 1'b0 || clr !== 1'b1 || cmp_en !== 1'b0 || amp_rst !== 1'b1 ||
        done !== 1'b0 || cal_fail !== 1'b0)
      fail({"wrong outputs ", when}, $sformatf("code %b inj %b clr %b cmp_en %b amp_rst %b done %b cal_fail %b",
                                              code, inj, clr, cmp_en, amp_rst, done, cal_fail));
  endtask

  task automatic reset_pulse();
    watching = 1'b0;
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check_reset_values("just after rst_n fell");
    repeat (3) @(negedge clk);
    check_reset_values("in reset");
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check_reset_values("just after rst_n rose");
    monitor_start();
  endtask

  // SCENARIOS
  function automatic int trials(input int first);
    return (first > 15 ? 15 : first) + 1;
  endfunction

  task automatic calibrate(input string name, input int first, input int arrival);
    int expected_code, limit;
    bit expected_fail;

    begin_scenario(name);
    first_clean   = first;
    arrival_ps    = arrival;
    expected_code = (first == 0) ? 0 : (first + GUARD > 15 ? 15 : first + GUARD);
    expected_fail = (first > 15);
    limit         = HOLD + WAIT + 17 * STEP;

    reset_pulse();
    while (done !== 1'b1 && cycle < limit) @(negedge clk);
    repeat (2 * STEP) @(negedge clk);

    if (done !== 1'b1)
      fail("done not raised", $sformatf("in %0d cycles", limit));
    if (code !== 4'(expected_code))
      fail("wrong code kept", $sformatf("code %0d, expected %0d", code, expected_code));
    if (cal_fail !== expected_fail)
      fail("wrong cal_fail", $sformatf("cal_fail %b, expected %b", cal_fail, expected_fail));
    if (windows != trials(first))
      fail("wrong number of trial windows", $sformatf("%0d, expected %0d", windows, trials(first)));
    if (done_cycle != HOLD + WAIT + trials(first) * STEP + 2)
      fail("done at the wrong cycle", $sformatf("cycle %0d, expected %0d", done_cycle,
                                                  HOLD + WAIT + trials(first) * STEP + 2));
  endtask

  // A reset in the middle of a walk must restart the calibration from the
  // start-up hold, with the previous walk's result gone.
  task automatic interrupted(input string name, input int windows_before);
    begin_scenario(name);
    first_clean = 16;
    arrival_ps  = ARRIVAL;
    reset_pulse();
    while (windows < windows_before && cycle < HOLD + WAIT + 17 * STEP) @(negedge clk);
    repeat (WINDOW / 2) @(negedge clk);
    if (!inj) fail("no trial window to interrupt");
    watching = 1'b0;
  endtask

  initial begin
    calibrate("no code flagged", 0, ARRIVAL);
    calibrate("every code flagged", 16, ARRIVAL);
    for (int first = 1; first <= 15; first++)
      calibrate($sformatf("first clean code %0d", first), first, ARRIVAL);

    // Flag arrival over one clock period, and just either side of an edge
    for (int eighth = 0; eighth < 8; eighth++)
      calibrate($sformatf("arrival %0d ps", 25000 + eighth * 6250), 5, 25000 + eighth * 6250);
    calibrate("arrival 49999 ps", 5, 49999);
    calibrate("arrival 50001 ps", 5, 50001);
    calibrate("arrival 74999 ps", 3, 74999);

    // Reset during a walk, then after a failed calibration
    interrupted("reset during the walk", 5);
    calibrate("after the interrupted walk", 4, ARRIVAL);
    calibrate("before a second reset", 16, ARRIVAL);
    calibrate("after cal_fail", 2, ARRIVAL);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
