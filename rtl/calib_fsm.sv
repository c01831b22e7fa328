// Start-up calibration of the feedback capacitor code.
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
  input  logic       flag,      // cmp_os latch, asynchronous to clk
  output logic [3:0] code,
  output logic       inj,
  output logic       clr,
  output logic       cmp_en,    // comparator awake for the walk only
  output logic       amp_rst,
  output logic       done,
  output logic       cal_fail
);

  // COUNTER
  localparam int START_MAX  = (HOLD > WAIT) ? HOLD : WAIT;
  localparam int STEP_MAX   = (GAP > WINDOW) ? GAP : WINDOW;
  localparam int LONGEST    = (START_MAX > STEP_MAX) ? START_MAX : STEP_MAX;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef logic [COUNT_BITS-1:0] count_t;

  typedef enum logic [2:0] {
    ST_HOLD,
    ST_WAIT,
    ST_GAP,
    ST_ARM,
    ST_WINDOW,
    ST_KEEP,
    ST_DONE
  } state_t;

  state_t     state, state_next;
  count_t     count, count_next;
  logic [3:0] trial, trial_next;  // code under test, copied to code in ST_GAP
  logic       fail_next;
  logic       cmp_en_next;
  logic       flag_meta, flag_sync;

  // FLAG SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= flag;
      flag_sync <= flag_meta;
    end
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = count - 1'b1;
    trial_next = trial;
    fail_next  = cal_fail;

    if (count == '0) begin
      case (state)
        ST_HOLD: begin
          state_next = ST_WAIT;
          count_next = count_t'(WAIT - 1);
        end

        ST_WAIT: begin
          state_next = ST_GAP;
          count_next = count_t'(GAP - 1);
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

        ST_DONE: begin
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
  // int, because WAKE can exceed the counter's range when WAIT is shortened and
  // a cast to count_t would wrap. With WAIT at most WAKE the comparator wakes
  // with the first cycle of ST_WAIT.
  assign cmp_en_next = (state_next == ST_WAIT && int'(count_next) < WAKE)
                    || state_next == ST_GAP || state_next == ST_ARM
                    || state_next == ST_WINDOW;

  // STATE AND OUTPUT REGISTERS
  // The code register takes the new trial one cycle after inj has fallen, to keep
  // the bank from switching on the inj edge. GAP cycles then pass (the rest of
  // ST_GAP and ST_ARM) before the next inj. clr is released in ST_ARM, one cycle
  // ahead of inj, because the overshoot comes 25 to 40 ns after the inj edge.
  // The kept code is loaded in ST_KEEP, one cycle after the last inj, and done
  // follows one cycle later, so done never rises with a code change.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= ST_HOLD;
      count    <= count_t'(HOLD - 1);
      trial    <= '0;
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
      code     <= (state == ST_GAP || state == ST_KEEP) ? trial : code;
      amp_rst  <= (state_next == ST_HOLD);
      inj      <= (state_next == ST_WINDOW);
      clr      <= !(state_next == ST_ARM || state_next == ST_WINDOW);
      cmp_en   <= cmp_en_next;
      done     <= (state == ST_DONE);
      cal_fail <= fail_next;
    end
  end

endmodule
