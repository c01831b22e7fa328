`timescale 1ns / 1ps

// Reset test of calib_fsm that counts output bits left unknown.
module reset_tb;

  parameter int HOLD = 1800;
  parameter int WAIT = 1024;

  localparam real PERIOD = 50.0;

  // Every input is unknown at power-up.
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       flag;
  logic       pd = 1'bx;
  logic       cal_start = 1'bx;
  logic       force_en = 1'bx;
  logic [3:0] force_code = 4'bxxxx;
  logic       tp_req = 1'bx;
  logic [3:0] code;
  logic       inj, clr, cmp_en, amp_rst, done, cal_fail;

  always #(PERIOD / 2) clk = ~clk;

  calib_fsm #(.HOLD(HOLD), .WAIT(WAIT)) dut (
    .clk, .rst_n, .flag, .pd, .cal_start, .force_en, .force_code, .tp_req,
    .code, .inj, .clr, .cmp_en, .amp_rst, .done, .cal_fail
  );

  channel_model #(.RAMP_NS(0.875 * WAIT * PERIOD)) channel (
    .code, .inj, .clr, .cmp_en, .amp_rst, .pd, .first_clean(3), .arrival_ps(32000), .flag
  );

  // CHECK
  int unknown = 0;
  int checks = 0;

  task automatic check(input string when);
    logic [9:0] outputs;
    int         found;
    outputs = {code, inj, clr, cmp_en, amp_rst, done, cal_fail};
    found = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found > 0 && unknown < 20)
      $display("unknown: %s at %0t ns: code %b inj %b clr %b cmp_en %b amp_rst %b done %b cal_fail %b",
               when, $time, code, inj, clr, cmp_en, amp_rst, done, cal_fail);
    unknown += found;
    checks++;
  endtask

  // Checked on every falling clock edge until the stop condition, or for
  // longer than a whole calibration.
  typedef enum {UNTIL_INJ, UNTIL_DONE, UNTIL_CMP_EN_FALLS} stop_t;

  task automatic watch(input string when, input stop_t stop);
    int limit;
    logic awake;
    limit = HOLD + WAIT + 17 * (16 + 1 + 16) + 10;
    awake = 1'b0;
    repeat (limit) begin
      @(negedge clk);
      check(when);
      if (cmp_en === 1'b1) awake = 1'b1;
      if (stop == UNTIL_INJ && inj === 1'b1) break;
      if (stop == UNTIL_DONE && done === 1'b1) break;
      if (stop == UNTIL_CMP_EN_FALLS && awake && cmp_en === 1'b0) break;
    end
  endtask

  task automatic watch_cycles(input string when, input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      check(when);
    end
  endtask

  // A request pulse three periods long, a quarter period after a falling edge
  task automatic pulse_start();
    @(negedge clk);
    #(PERIOD / 4) cal_start = 1'b1;
    watch_cycles("with cal_start high", 3);
    #(PERIOD / 4) cal_start = 1'b0;
  endtask

  task automatic pulse_test();
    @(negedge clk);
    #(PERIOD / 4) tp_req = 1'b1;
    watch_cycles("with tp_req high", 3);
    #(PERIOD / 4) tp_req = 1'b0;
  endtask

  // SEQUENCE
  // The first assertion comes before any clock edge, so only the asynchronous
  // reset can make the outputs known. pd and the forced code are known from
  // the release on, and cal_start and tp_req only from the first trial window,
  // because outside run mode they must not reach the outputs.
  initial begin
    #10 rst_n = 1'b0;
    #1 check("just after the first assertion");
    #8 check("before the first clock edge");
    repeat (4) begin
      @(negedge clk);
      check("in reset");
    end

    pd = 1'b0;
    force_en = 1'b0;
    force_code = 4'd10;
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("just after the release");
    watch("after the release", UNTIL_INJ);
    cal_start = 1'b0;
    tp_req = 1'b0;

    // Second reset in the middle of the first trial window
    #(PERIOD * 3.3) rst_n = 1'b0;
    #1 check("just after the second assertion");
    watch_cycles("in the second reset", 4);
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("just after the second release");
    watch("after the second release", UNTIL_INJ);

    // pd in the middle of the first trial window
    #(PERIOD * 3.3) pd = 1'b1;
    #1 check("just after pd rose");
    watch_cycles("while pd is high", 4);
    #(PERIOD / 4) pd = 1'b0;
    #1 check("just after pd fell");
    watch("after pd", UNTIL_DONE);
    watch_cycles("after done", 20);

    // Recalibration, test charge and forced code from run mode
    pulse_start();
    watch("in the recalibration", UNTIL_DONE);
    pulse_test();
    watch("in the test charge", UNTIL_CMP_EN_FALLS);
    force_en = 1'b1;
    pulse_start();
    watch("with a forced code", UNTIL_DONE);
    watch_cycles("after the forced done", 20);

    // pd in run mode with a forced code, and a forced start-up
    #(PERIOD * 0.3) pd = 1'b1;
    #1 check("just after pd rose in run mode");
    watch_cycles("while pd is high in run mode", 4);
    #(PERIOD / 4) pd = 1'b0;
    #1 check("just after pd fell in run mode");
    watch("after the forced start-up", UNTIL_DONE);
    watch_cycles("after the forced done", 20);

    $display("checked_times = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
