`timescale 1ns / 1ps

// Behavioural channel and overshoot comparator seen by the calibration logic.
module channel_model #(
  parameter real RAMP_NS = 44800.0,  // output ramp after amp_rst falls
  parameter real WAKE_NS = 2000.0    // comparator output invalid after cmp_en rises
) (
  input  logic [3:0] code,
  input  logic       inj,
  input  logic       clr,
  input  logic       cmp_en,
  input  logic       amp_rst,
  input  logic       pd,
  input  int         first_clean,   // lowest code whose test step does not ring
  input  int         arrival_ps,    // overshoot after each inj edge
  output logic       flag
);

  logic    latch = 1'bx;
  logic    ring = 1'b0;
  logic    waking = 1'b0;
  int      wakes = 0;    // rises of cmp_en
  int      woken = 0;    // rise whose wake time has passed
  bit      latch_set = 1'b0;  // latch set since cmp_en last rose
  realtime settled_at = 0.0;

  // SETTLING RAMP
  // While amp_rst is high, and for RAMP_NS after it falls, the output is still
  // moving and the comparator fires whatever the code.
  always @(negedge amp_rst) settled_at = $realtime + RAMP_NS;

  function automatic logic unsettled();
    return amp_rst !== 1'b0 || $realtime < settled_at;
  endfunction

  // COMPARATOR POWER
  // Powered down, the comparator holds its flag low and its latch loses its
  // state. For WAKE_NS after cmp_en rises its output is not valid yet: the
  // flag reads high, and a latch released in that time is set.
  always @(posedge cmp_en) begin
    wakes++;
    latch_set = 1'b0;
    waking = 1'b1;
    if (clr === 1'b0) latch = 1'b1;
    woken <= #(WAKE_NS) wakes;
  end

  always @(woken) if (woken == wakes) waking = 1'b0;

  always @(cmp_en) if (cmp_en !== 1'b1) begin
    waking = 1'b0;
    latch  = (cmp_en === 1'b0) ? 1'b0 : 1'bx;
  end

  // TEST STEP
  // The return step at the falling inj rings as much as the rising one. The
  // latch must already be held cleared when it arrives.
  always @(inj) begin
    if (code < first_clean) begin
      ring <= #(arrival_ps / 1000.0) 1'b1;
      ring <= #(arrival_ps / 1000.0 + 2.0) 1'b0;
    end
  end

  // LATCH
  always @(posedge clr) if (cmp_en === 1'b1) latch = 1'b0;

  always @(posedge ring) if (clr === 1'b0 && cmp_en === 1'b1) latch = 1'b1;

  always @(negedge clr or amp_rst)
    if (clr === 1'b0 && cmp_en === 1'b1 && (unsettled() || waking)) latch = 1'b1;

  always @(posedge latch) latch_set = 1'b1;

  // Powered down, every bias is off and the flag is low whatever cmp_en does.
  assign flag = (pd === 1'b1 || cmp_en === 1'b0) ? 1'b0
              : (cmp_en !== 1'b1) ? 1'bx
              : waking ? 1'b1 : latch;

endmodule
