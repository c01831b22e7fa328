`timescale 1ns / 1ps

// Reset test of calib_fsm that counts output bits left unknown.
module reset_tb;

  parameter int HOLD = 1800;
  parameter int WAIT = 1024;

  localparam real PERIOD = 50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;  // unknown at power-up
  logic       flag;
  logic [3:0] code;
  logic       inj, clr, cmp_en, amp_rst, done, cal_fail;

  always #(PERIOD / 2) clk = ~clk;

  calib_fsm #(.HOLD(HOLD), .WAIT(WAIT)) dut (
    .clk, .rst_n, .flag, .code, .inj, .clr, .cmp_en, .amp_rst, .done, .cal_fail
  );

  channel_model #(.RAMP_NS(0.875 * WAIT * PERIOD)) channel (
    .code, .inj, .clr, .cmp_en, .amp_rst, .first_clean(3), .arrival_ps(32000), .flag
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
  task automatic watch(input string when, input bit until_done);
    int limit;
    limit = HOLD + WAIT + 17 * (16 + 1 + 16) + 10;
    repeat (limit) begin
      @(negedge clk);
      check(when);
      if (until_done ? done === 1'b1 : inj === 1'b1) break;
    end
  endtask

  // SEQUENCE
  // The first assertion comes before any clock edge, so only the asynchronous
  // reset can make the outputs known.
  initial begin
    #10 rst_n = 1'b0;
    #1 check("just after the first assertion");
    #8 check("before the first clock edge");
    repeat (4) begin
      @(negedge clk);
      check("in reset");
    end

    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("just after the release");
    watch("after the release", 1'b0);

    // Second reset in the middle of the first trial window
    #(PERIOD * 3.3) rst_n = 1'b0;
    #1 check("just after the second assertion");
    repeat (4) begin
      @(negedge clk);
      check("in the second reset");
    end
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("just after the second release");
    watch("after the second release", 1'b1);
    repeat (20) begin
      @(negedge clk);
      check("after done");
    end

    $display("checked_times = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
