// Calibration of the feedback capacitor code, with the slow control's modes.
module calib_fsm #(
  parameter int HOLD   = 1800,
  parameter int WAIT   = 1024,
  parameter int GAP    = 16,
  parameter int WINDOW = 16,
  parameter int GUARD  = 2,
  parameter int WAKE   = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       flag,        // cmp_os latch, asynchronous to clk
  input  logic       pd,          // slow control from here on, asynchronous to clk
  input  logic       cal_start,
  input  logic       force_en,
  input  logic [3:0] force_code,
  input  logic       tp_req,
  output logic [3:0] code,
  output logic       inj,
  output logic       clr,
  output logic       cmp_en,      // comparator awake for the walk and test charges only
  output logic       amp_rst,
  output logic       done,
  output logic       cal_fail
);

  // COUNTER
  localparam int START_MAX  = (HOLD > WAIT) ? HOLD : WAIT;
  localparam int STEP_MAX   = (GAP > WINDOW) ? GAP : WINDOW;
  localparam int TIMED_MAX  = (START_MAX > STEP_MAX) ? START_MAX : STEP_MAX;
  localparam int LONGEST    = (TIMED_MAX > WAKE) ? TIMED_MAX : WAKE;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef logic [COUNT_BITS-1:0] count_t;

  typedef enum logic [3:0] {
    ST_HOLD,
    ST_WAIT,
    ST_GAP,
    ST_ARM,
    ST_WINDOW,
    ST_KEEP,
    ST_DONE,
    ST_TEST_WAKE,
    ST_TEST_ARM,
    ST_TEST_WINDOW
  } state_t;

  state_t     state, state_next;
  count_t     count, count_next;
  logic [3:0] trial, trial_next;  // code under test, copied to code in ST_GAP
  logic [3:0] code_next;
  logic       forced, forced_next;  // code taken from force_code, no walk
  logic       fail_next;
  logic       done_next;
  logic       cmp_en_next;
  logic       run_mode, recalibrate, test_charge;
  logic       flag_meta, flag_sync;

  // POWER-DOWN RESET
  // pd clears the logic at once and is released two clock edges after it
  // falls. The two flops are reset by pd alone, so that a release of rst_n
  // with pd low starts the hold on the next edge as before. rst_n stays a
  // direct reset because the benches count the start-up from its release.
  // The flops power up unknown and need two clock edges with rst_n low.
  logic pd_meta, pd_clear;
  logic reset_n;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      pd_meta  <= 1'b0;
      pd_clear <= 1'b0;
    end else begin
      pd_meta  <= 1'b1;
      pd_clear <= pd_meta;
    end
  end

  assign reset_n = rst_n & pd_clear;

  // SYNCHRONISERS
  // force_code is taken through two flops a bit, so it must be steady when
  // amp_rst falls and when cal_start is seen. Only rising edges of cal_start
  // and tp_req count.
  logic       start_meta, start_sync, start_last;
  logic       test_meta, test_sync, test_last;
  logic       force_meta, force_sync;
  logic [3:0] force_code_meta, force_code_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      flag_meta       <= 1'b0;
      flag_sync       <= 1'b0;
      start_meta      <= 1'b0;
      start_sync      <= 1'b0;
      start_last      <= 1'b0;
      test_meta       <= 1'b0;
      test_sync       <= 1'b0;
      test_last       <= 1'b0;
      force_meta      <= 1'b0;
      force_sync      <= 1'b0;
      force_code_meta <= '0;
      force_code_sync <= '0;
    end else begin
      flag_meta       <= flag;
      flag_sync       <= flag_meta;
      start_meta      <= cal_start;
      start_sync      <= start_meta;
      start_last      <= start_sync;
      test_meta       <= tp_req;
      test_sync       <= test_meta;
      test_last       <= test_sync;
      force_meta      <= force_en;
      force_sync      <= force_meta;
      force_code_meta <= force_code;
      force_code_sync <= force_code_meta;
    end
  end

  // REQUESTS
  // A request that comes during a walk, a wait or a test charge is dropped,
  // and cal_start wins over a tp_req seen on the same cycle.
  assign run_mode    = state == ST_DONE && done;
  assign recalibrate = run_mode && start_sync && !start_last;
  assign test_charge = run_mode && test_sync && !test_last && !recalibrate;

  // NEXT STATE
  always_comb begin
    state_next  = state;
    count_next  = count - 1'b1;
    trial_next  = trial;
    forced_next = forced;
    fail_next   = cal_fail;

    if (count == '0) begin
      case (state)
        ST_HOLD: begin
          state_next  = ST_WAIT;
          count_next  = count_t'(WAIT - 1);
          forced_next = force_sync;
        end

        ST_WAIT: begin
          if (forced) begin
            state_next = ST_DONE;
            count_next = '0;
          end else begin
            state_next = ST_GAP;
            count_next = count_t'(GAP - 1);
          end
        end

        ST_GAP: begin
          state_next = ST_ARM;
          count_next = '0;
        end

        ST_ARM: begin
          state_next = ST_WINDOW;
          count_next = count_t'(WINDOW - 1);
        end

        // A walk that has flagged keeps GUARD codes above its first clean
        // one, because a test step that rings by just under 10 % still leaves
        // the loop below 45 deg at the slow corners.
        ST_WINDOW: begin
          if (!flag_sync) begin
            state_next = ST_KEEP;
            count_next = '0;
            if (trial != 4'd0)
              trial_next = (trial > 4'(15 - GUARD)) ? 4'd15 : trial + 4'(GUARD);
          end else if (trial == 4'd15) begin
            state_next = ST_KEEP;
            count_next = '0;
            fail_next  = 1'b1;
          end else begin
            state_next = ST_GAP;
            count_next = count_t'(GAP - 1);
            trial_next = trial + 4'd1;
          end
        end

        ST_KEEP: begin
          state_next = ST_DONE;
          count_next = '0;
        end

        // The outputs have settled in run mode, so a recalibration only
        // wakes the comparator for WAKE cycles before its walk. A forced
        // code is reloaded and gets the whole settling wait.
        ST_DONE: begin
          count_next = '0;
          if (recalibrate) begin
            state_next  = ST_WAIT;
            count_next  = force_sync ? count_t'(WAIT - 1) : count_t'(WAKE - 1);
            trial_next  = '0;
            forced_next = force_sync;
            fail_next   = 1'b0;
          end else if (test_charge) begin
            state_next = ST_TEST_WAKE;
            count_next = count_t'(WAKE - 1);
          end
        end

        ST_TEST_WAKE: begin
          state_next = ST_TEST_ARM;
          count_next = '0;
        end

        ST_TEST_ARM: begin
          state_next = ST_TEST_WINDOW;
          count_next = count_t'(WINDOW - 1);
        end

        // The flag of a test charge is not read.
        ST_TEST_WINDOW: begin
          state_next = ST_DONE;
          count_next = '0;
        end

        default: begin
          state_next = ST_HOLD;
          count_next = count_t'(HOLD - 1);
        end
      endcase
    end
  end

  // COMPARATOR WAKE
  // The comparator wakes WAKE cycles before the end of the settling wait, so
  // its bias and offset stores have settled before the first clr release, and
  // sleeps again once the last window has closed. The count is compared as an
  // int, because WAKE can exceed WAIT when WAIT is shortened. With WAIT at
  // most WAKE the comparator wakes with the first cycle of ST_WAIT. A forced
  // code never wakes it.
  assign cmp_en_next = (state_next == ST_WAIT && !forced_next && int'(count_next) < WAKE)
                    || state_next == ST_GAP || state_next == ST_ARM
                    || state_next == ST_WINDOW || state_next == ST_TEST_WAKE
                    || state_next == ST_TEST_ARM || state_next == ST_TEST_WINDOW;

  // CODE AND DONE
  // The code register takes the new trial one cycle after inj has fallen, to keep
  // the bank from switching on the inj edge. GAP cycles then pass (the rest of
  // ST_GAP and ST_ARM) before the next inj. The kept code is loaded in ST_KEEP,
  // one cycle after the last inj, and done follows one cycle later, so done
  // never rises with a code change. A forced code is loaded as ST_WAIT begins,
  // with the fall of amp_rst or of done.
  always_comb begin
    code_next = code;
    if (forced_next && state_next == ST_WAIT && state != ST_WAIT)
      code_next = force_code_sync;
    else if (state == ST_GAP || state == ST_KEEP)
      code_next = trial;
  end

  assign done_next = (state == ST_DONE && state_next != ST_WAIT)
                  || state == ST_TEST_WAKE || state == ST_TEST_ARM || state == ST_TEST_WINDOW;

  // STATE AND OUTPUT REGISTERS
  // clr is released in ST_ARM, one cycle ahead of inj, because the overshoot
  // comes 25 to 40 ns after the inj edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= ST_HOLD;
      count    <= count_t'(HOLD - 1);
      trial    <= '0;
      forced   <= 1'b0;
      code     <= '0;
      amp_rst  <= 1'b1;
      inj      <= 1'b0;
      clr      <= 1'b1;
      cmp_en   <= 1'b0;
      done     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      trial    <= trial_next;
      forced   <= forced_next;
      code     <= code_next;
      amp_rst  <= (state_next == ST_HOLD);
      inj      <= (state_next == ST_WINDOW || state_next == ST_TEST_WINDOW);
      clr      <= !(state_next == ST_ARM || state_next == ST_WINDOW
                    || state_next == ST_TEST_ARM || state_next == ST_TEST_WINDOW);
      cmp_en   <= cmp_en_next;
      done     <= done_next;
      cal_fail <= fail_next;
    end
  end

endmodule
