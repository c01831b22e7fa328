`timescale 1ns / 1ps

// Self-checking testbench of calib_fsm around a behavioural channel.
module logic_tb;

  parameter int HOLD   = 1800;
  parameter int WAIT   = 1024;
  parameter int GAP    = 16;
  parameter int WINDOW = 16;
  parameter int GUARD  = 2;
  parameter int WAKE   = 64;

  localparam real PERIOD   = 50.0;                   // ns, 20 MHz
  localparam real RAMP_NS  = 0.875 * WAIT * PERIOD;  // ends inside WAIT
  localparam int  STEP     = GAP + 1 + WINDOW;       // cycles per trial code
  localparam int  ARRIVAL  = 32000;                  // ps after the inj edge
  localparam int  PRINTED  = 40;                     // failure lines printed
  localparam int  LATENCY  = 3;                      // request to the edge that acts on it
  localparam int  PD_DELAY = 2;                      // pd release synchroniser
  localparam int  START_LEAD = (WAIT < WAKE ? WAIT : WAKE) + GAP;  // cmp_en rise to first clr release
  localparam int  WALK_LEAD  = WAKE + GAP;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       flag;
  logic       pd = 1'b0;
  logic       cal_start = 1'b0;
  logic       force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic       tp_req = 1'b0;
  logic [3:0] code;
  logic       inj, clr, cmp_en, amp_rst, done, cal_fail;
  int         first_clean = 0;
  int         arrival_ps = ARRIVAL;

  always #(PERIOD / 2) clk = ~clk;

  // DEVICE UNDER TEST
  calib_fsm #(
    .HOLD(HOLD), .WAIT(WAIT), .GAP(GAP), .WINDOW(WINDOW), .GUARD(GUARD), .WAKE(WAKE)
  ) dut (
    .clk, .rst_n, .flag, .pd, .cal_start, .force_en, .force_code, .tp_req,
    .code, .inj, .clr, .cmp_en, .amp_rst, .done, .cal_fail
  );

  channel_model #(.RAMP_NS(RAMP_NS)) channel (
    .code, .inj, .clr, .cmp_en, .amp_rst, .pd, .first_clean, .arrival_ps, .flag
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

  function automatic string outputs();
    return $sformatf("code %b inj %b clr %b cmp_en %b amp_rst %b done %b cal_fail %b",
                     code, inj, clr, cmp_en, amp_rst, done, cal_fail);
  endfunction

  // MONITOR
  // Outputs are sampled on the falling clock edge, half a period after the
  // registers move. cycle counts rising edges since the logic left reset.
  // The scenarios add each request that the logic must act on to
  // cal_requests or test_requests, and set forced_mode while no walk may run.
  bit         watching = 1'b0;
  bit         forced_mode = 1'b0;
  bit         testing = 1'b0;
  int         cal_requests = 0, test_requests = 0;
  logic [3:0] code_last;
  logic       inj_last, clr_last, cmp_en_last, done_last, fail_last;
  int         since_code, inj_high, windows, done_cycle, done_fall_cycle, release_cycle;
  int         wake_cycle, walks, tests, test_windows, test_wake_cycle, test_release_cycle;

  task automatic monitor_start(input int offset = 0);
    cycle           = -offset;
    code_last       = code;
    inj_last        = inj;
    clr_last        = clr;
    cmp_en_last     = cmp_en;
    done_last       = done;
    fail_last       = cal_fail;
    since_code      = 0;
    inj_high        = 0;
    windows         = 0;
    walks           = 0;
    tests           = 0;
    testing         = 1'b0;
    cal_requests    = 0;
    test_requests   = 0;
    done_cycle      = -1;
    done_fall_cycle = -1;
    release_cycle   = -1;
    wake_cycle      = -1;
    watching        = 1'b1;
  endtask

  always @(negedge clk) begin
    if (watching && rst_n === 1'b1 && pd === 1'b0) begin
      cycle++;

      if (!known({code, inj, clr, cmp_en, amp_rst, done, cal_fail})) begin
        fail("unknown output", outputs());
      end else begin
        // Start-up hold and wait
        if (amp_rst !== (cycle < HOLD))
          fail($sformatf("amp_rst not high for exactly HOLD = %0d cycles", HOLD),
               $sformatf("amp_rst %b", amp_rst));
        if (amp_rst && (code != 4'd0 || inj || !clr || cmp_en || done))
          fail("code, inj, clr, cmp_en or done moved while amp_rst is high");

        // Walk and test charge wake
        if (cmp_en && !cmp_en_last) begin
          if (done) begin
            if (test_requests == 0) fail("cmp_en high in run mode");
            else begin
              test_requests--;
              tests++;
              testing         = 1'b1;
              test_windows    = 0;
              test_wake_cycle = cycle;
            end
          end else begin
            wake_cycle = cycle;
            release_cycle = -1;
          end
        end
        if (!clr && clr_last && !done && release_cycle < 0) begin
          release_cycle = cycle;
          if (walks == 0 && cycle < HOLD + WAIT)
            fail("clr released before WAIT has passed",
                 $sformatf("%0d cycles after amp_rst fell", cycle - HOLD));
          if (channel.unsettled())
            fail("clr released while the channel output is still ramping");
          if (wake_cycle < 0 || cycle - wake_cycle != (walks == 0 ? START_LEAD : WALK_LEAD))
            fail("cmp_en not raised as in the start-up walk ahead of the first clr release",
                 $sformatf("%0d cycles, expected %0d", cycle - wake_cycle,
                           walks == 0 ? START_LEAD : WALK_LEAD));
        end

        // Code changes
        if (code != code_last) begin
          if (inj || inj_last) fail("code moved with inj high", $sformatf("%0d to %0d", code_last, code));
          if (done) fail("code moved with done high");
          since_code = 0;
        end else begin
          since_code++;
        end

        // Windows
        if (inj && !inj_last) begin
          inj_high = 0;
          if (clr_last) fail("clr not released one cycle ahead of inj");
          if (since_code < GAP)
            fail("inj rose less than GAP cycles after a code change",
                 $sformatf("%0d cycles", since_code));
          if (done) begin
            test_windows++;
            if (!testing) fail("inj rose in run mode without a test charge");
            if (test_windows > 1) fail("more than one inj pulse in a test charge");
          end else begin
            windows++;
            if (forced_mode) fail("inj rose in forced mode");
            if (code != 4'(windows - 1))
              fail("trial codes not walked up from 0", $sformatf("window %0d tests code %0d", windows, code));
          end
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

        // Test charge
        if (testing) begin
          if (!clr && clr_last) begin
            test_release_cycle = cycle;
            if (cycle - test_wake_cycle != WAKE)
              fail("test charge: cmp_en not raised WAKE cycles before the clr release",
                   $sformatf("%0d cycles", cycle - test_wake_cycle));
          end
          if (!cmp_en) begin
            testing = 1'b0;
            if (!(inj_last && !inj)) fail("test charge: cmp_en did not fall with inj");
            if (test_windows != 1)
              fail("test charge without exactly one inj pulse", $sformatf("%0d pulses", test_windows));
          end
        end

        // Comparator power
        if ((inj || !clr) && !cmp_en) fail("cmp_en low while a window is open");
        if (!clr && channel.waking) fail("latch released while the comparator is still waking");
        if (done && cmp_en && !testing) fail("cmp_en high in run mode");
        if (forced_mode && cmp_en && !testing) fail("cmp_en high in forced mode");

        // Result
        if (done && !done_last) done_cycle = cycle;
        if (done_last && !done) begin
          if (cal_requests == 0) fail("done fell");
          else begin
            cal_requests--;
            walks++;
            windows         = 0;
            done_fall_cycle = cycle;
            if (testing) fail("done fell during a test charge");
          end
        end
        if (done_last && done && (code != code_last || cal_fail != fail_last || amp_rst))
          fail("outputs moved after done");
        if (done && !testing && (inj || !clr || cmp_en))
          fail("inj, clr or cmp_en moved in run mode without a test charge");
        if (cal_fail && !fail_last && (inj || windows < 16))
          fail("cal_fail raised before code 15 was tested", $sformatf("after %0d windows", windows));
        if (cal_fail && forced_mode) fail("cal_fail set in forced mode");
        if (fail_last && !cal_fail && !(done_last && !done))
          fail("cal_fail fell without a reset or a recalibration");
      end

      code_last   = code;
      inj_last    = inj;
      clr_last    = clr;
      cmp_en_last = cmp_en;
      done_last   = done;
      fail_last   = cal_fail;
    end
  end

  // RESET AND POWER-DOWN
  // rst_n and pd change a quarter period after a falling edge, away from both
  // clock edges. The outputs must take their reset values at once, with no
  // clock edge in between.
  task automatic check_reset_values(input string when);
    if (code !== 4'd0 || inj !== 1'b0 || clr !== 1'b1 || cmp_en !== 1'b0 || amp_rst !== 1'b1 ||
        done !== 1'b0 || cal_fail !== 1'b0)
      fail({"wrong outputs ", when}, outputs());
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

  // The logic leaves reset PD_DELAY edges after pd falls, so the monitor
  // counts the start-up from there.
  task automatic power_down(input int cycles);
    watching = 1'b0;
    @(negedge clk);
    #(PERIOD / 4) pd = 1'b1;
    #1 check_reset_values("just after pd rose");
    repeat (cycles) begin
      @(negedge clk);
      check_reset_values("while pd is high");
    end
    #(PERIOD / 4) pd = 1'b0;
    #1 check_reset_values("just after pd fell");
    monitor_start(PD_DELAY);
  endtask

  // REQUESTS
  // A request is held for three periods and starts a quarter period after a
  // falling edge. It returns the cycle on which the logic must act on it.
  typedef enum {CAL_START, TP_REQ} request_t;

  task automatic request(input request_t which, input bit accepted, output int act_cycle);
    @(negedge clk);
    #(PERIOD / 4);
    if (which == CAL_START) cal_start = 1'b1;
    else tp_req = 1'b1;
    act_cycle = cycle + LATENCY;
    if (accepted) begin
      if (which == CAL_START) cal_requests++;
      else test_requests++;
    end
    repeat (3) @(negedge clk);
    #(PERIOD / 4);
    cal_start = 1'b0;
    tp_req    = 1'b0;
  endtask

  // SCENARIOS
  function automatic int trials(input int first);
    return (first > 15 ? 15 : first) + 1;
  endfunction

  function automatic int kept(input int first);
    return (first == 0) ? 0 : (first + GUARD > 15 ? 15 : first + GUARD);
  endfunction

  task automatic wait_done(input int limit);
    while (done !== 1'b1 && cycle < limit) @(negedge clk);
    repeat (2 * STEP) @(negedge clk);
  endtask

  task automatic check_result(input int first, input int expected_done);
    if (done !== 1'b1)
      fail("done not raised", $sformatf("by cycle %0d", cycle));
    if (code !== 4'(kept(first)))
      fail("wrong code kept", $sformatf("code %0d, expected %0d", code, kept(first)));
    if (cal_fail !== (first > 15))
      fail("wrong cal_fail", $sformatf("cal_fail %b, expected %b", cal_fail, first > 15));
    if (windows != trials(first))
      fail("wrong number of trial windows", $sformatf("%0d, expected %0d", windows, trials(first)));
    if (done_cycle != expected_done)
      fail("done at the wrong cycle", $sformatf("cycle %0d, expected %0d", done_cycle, expected_done));
  endtask

  task automatic check_forced(input int expected_code, input int expected_done);
    if (done !== 1'b1)
      fail("forced code: done not raised", $sformatf("by cycle %0d", cycle));
    if (code !== 4'(expected_code))
      fail("forced code not kept", $sformatf("code %0d, expected %0d", code, expected_code));
    if (cal_fail !== 1'b0) fail("cal_fail set in forced mode");
    if (windows != 0) fail("walk ran in forced mode", $sformatf("%0d windows", windows));
    if (done_cycle != expected_done)
      fail("forced code: done at the wrong cycle", $sformatf("cycle %0d, expected %0d", done_cycle, expected_done));
  endtask

  task automatic calibrate(input string name, input int first, input int arrival);
    begin_scenario(name);
    first_clean = first;
    arrival_ps  = arrival;
    reset_pulse();
    wait_done(HOLD + WAIT + 17 * STEP);
    check_result(first, HOLD + WAIT + trials(first) * STEP + 2);
  endtask

  // A walk run again from run mode, with the channel's ringing changed
  task automatic recalibrate(input int first);
    int act;
    first_clean = first;
    request(CAL_START, 1'b1, act);
    wait_done(act + WAKE + 17 * STEP);
    if (done_fall_cycle != act) fail("done did not fall when the recalibration started",
                                     $sformatf("cycle %0d, expected %0d", done_fall_cycle, act));
    if (wake_cycle != act) fail("cmp_en not raised when the recalibration started",
                                $sformatf("cycle %0d, expected %0d", wake_cycle, act));
    check_result(first, act + WAKE + trials(first) * STEP + 2);
  endtask

  task automatic recalibration(input string name, input int first, input int second);
    calibrate(name, first, ARRIVAL);
    recalibrate(second);
    recalibrate(first);
  endtask

  // A reset or power-down in the middle of a walk must restart the
  // calibration from the start-up hold, with the previous walk's result gone.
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

  task automatic power_down_in_walk(input string name, input int windows_before, input int first);
    interrupted(name, windows_before);
    first_clean = first;
    power_down(5);
    wait_done(HOLD + WAIT + 17 * STEP);
    check_result(first, HOLD + WAIT + trials(first) * STEP + 2);
  endtask

  // Forced code from the start-up, held through cal_start and reloaded from
  // force_code. Every trial would flag, so a walk that runs shows.
  task automatic forced(input string name);
    int act, done_before;
    begin_scenario(name);
    first_clean = 16;
    force_en    = 1'b1;
    force_code  = 4'd11;
    reset_pulse();
    forced_mode = 1'b1;
    wait_done(HOLD + WAIT + 17 * STEP);
    check_forced(11, HOLD + WAIT + 1);

    request(CAL_START, 1'b1, act);
    wait_done(act + WAIT + 17 * STEP);
    if (done_fall_cycle != act) fail("forced code: done did not fall with cal_start");
    check_forced(11, act + WAIT + 1);

    force_code = 4'd6;
    repeat (5) @(negedge clk);
    request(CAL_START, 1'b1, act);
    wait_done(act + WAIT + 17 * STEP);
    check_forced(6, act + WAIT + 1);

    // A test charge with a forced code
    done_before = done_cycle;
    request(TP_REQ, 1'b1, act);
    repeat (WAKE + STEP + 10) @(negedge clk);
    if (tests != 1) fail("no test charge with a forced code");
    check_forced(6, done_before);

    // Back to a walk without a power cycle
    forced_mode = 1'b0;
    force_en    = 1'b0;
    repeat (5) @(negedge clk);
    recalibrate(3);

    // And forced again from run mode after a walk
    force_en    = 1'b1;
    force_code  = 4'd13;
    repeat (5) @(negedge clk);
    forced_mode = 1'b1;
    request(CAL_START, 1'b1, act);
    wait_done(act + WAIT + 17 * STEP);
    check_forced(13, act + WAIT + 1);

    forced_mode = 1'b0;
    force_en    = 1'b0;
    force_code  = 4'd0;
  endtask

  // Test charges in run mode. Each test step rings, so a flag that the logic
  // read would show as a code or cal_fail change.
  task automatic test_charges(input string name, input int first);
    int act;
    calibrate(name, first, ARRIVAL);
    first_clean = 16;
    request(TP_REQ, 1'b1, act);
    repeat (WAKE + STEP) @(negedge clk);
    if (tests != 1) fail("test charge not fired", $sformatf("%0d test charges", tests));
    if (test_wake_cycle != act)
      fail("test charge: cmp_en not raised at the request", $sformatf("cycle %0d, expected %0d",
                                                                      test_wake_cycle, act));
    if (!channel.latch_set) fail("test step did not set the latch");
    check_result(first, done_cycle);

    // A second request while a test charge runs is dropped.
    request(TP_REQ, 1'b1, act);
    repeat (WAKE / 2) @(negedge clk);
    request(TP_REQ, 1'b0, act);
    request(CAL_START, 1'b0, act);
    repeat (WAKE + STEP) @(negedge clk);
    if (tests != 2) fail("requests during a test charge not dropped", $sformatf("%0d test charges", tests));
    check_result(first, done_cycle);

    // tp_req held high fires once.
    @(negedge clk);
    #(PERIOD / 4) tp_req = 1'b1;
    test_requests++;
    repeat (3 * (WAKE + STEP)) @(negedge clk);
    tp_req = 1'b0;
    repeat (10) @(negedge clk);
    if (tests != 3) fail("tp_req held high did not fire exactly once", $sformatf("%0d test charges", tests));
    check_result(first, done_cycle);

    // cal_start and tp_req together run the walk alone.
    @(negedge clk);
    #(PERIOD / 4);
    cal_start = 1'b1;
    tp_req    = 1'b1;
    cal_requests++;
    first_clean = first;
    repeat (3) @(negedge clk);
    cal_start = 1'b0;
    tp_req    = 1'b0;
    wait_done(cycle + WAKE + 17 * STEP);
    if (tests != 3) fail("tp_req together with cal_start fired a test charge");
    check_result(first, done_fall_cycle + WAKE + trials(first) * STEP + 2);
  endtask

  // Requests in the hold, the wait and the walk are dropped. pd is pulsed in
  // the wait and in run mode as well.
  task automatic ignored(input string name, input int first);
    int act;
    begin_scenario(name);
    first_clean = first;
    arrival_ps  = ARRIVAL;
    reset_pulse();
    repeat (HOLD / 2) @(negedge clk);
    request(CAL_START, 1'b0, act);
    request(TP_REQ, 1'b0, act);
    while (cycle < HOLD + WAIT / 2) @(negedge clk);
    request(CAL_START, 1'b0, act);
    request(TP_REQ, 1'b0, act);
    while (windows < 2 && cycle < HOLD + WAIT + 17 * STEP) @(negedge clk);
    request(CAL_START, 1'b0, act);
    request(TP_REQ, 1'b0, act);
    wait_done(HOLD + WAIT + 17 * STEP);
    check_result(first, HOLD + WAIT + trials(first) * STEP + 2);
    if (tests != 0) fail("test charge fired outside run mode");

    // Requests while the recalibration walks
    request(CAL_START, 1'b1, act);
    repeat (WAKE + STEP + 4) @(negedge clk);
    request(CAL_START, 1'b0, act);
    request(TP_REQ, 1'b0, act);
    wait_done(act + 17 * STEP);
    check_result(first, done_fall_cycle + WAKE + trials(first) * STEP + 2);
    if (tests != 0) fail("test charge fired during a recalibration");

    // pd in the settling wait, and pd in run mode
    power_down(2);
    while (cycle < HOLD + WAIT / 2) @(negedge clk);
    power_down(1);
    wait_done(HOLD + WAIT + 17 * STEP);
    check_result(first, HOLD + WAIT + trials(first) * STEP + 2);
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

    // Recalibration from run mode with the ringing changed between walks
    recalibration("recalibration to a higher code", 3, 7);
    recalibration("recalibration from code 0", 0, 12);
    recalibration("recalibration from cal_fail", 16, 1);
    recalibration("recalibration to cal_fail", 5, 16);

    // Power-down in the middle of a walk and of a recalibration
    power_down_in_walk("pd during the walk", 5, 3);
    power_down_in_walk("pd in the first window", 1, 0);
    recalibration("pd during a recalibration", 2, 9);
    first_clean = 16;
    begin
      int act;
      request(CAL_START, 1'b1, act);
    end
    while (windows < 4 && cycle < done_fall_cycle + WAKE + 17 * STEP) @(negedge clk);
    if (windows < 4) fail("no recalibration walk to interrupt");
    first_clean = 6;
    power_down(3);
    wait_done(HOLD + WAIT + 17 * STEP);
    check_result(6, HOLD + WAIT + trials(6) * STEP + 2);

    // Forced code
    forced("forced code");
    begin_scenario("pd with a forced code");
    force_en   = 1'b1;
    force_code = 4'd9;
    first_clean = 16;
    forced_mode = 1'b1;
    power_down(4);
    wait_done(HOLD + WAIT + 17 * STEP);
    check_forced(9, HOLD + WAIT + 1);
    forced_mode = 1'b0;
    force_en    = 1'b0;
    force_code  = 4'd0;

    // Test charges and ignored requests
    test_charges("test charge at code 0", 0);
    test_charges("test charge at code 7", 5);
    test_charges("test charge after cal_fail", 16);
    ignored("requests outside run mode", 4);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
