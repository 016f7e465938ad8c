`timescale 1ns/1ps

module ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       bs,
  output logic       ser_on,
  output logic       short_on,
  output logic       step_on,
  output logic       tdone,
  output logic [8:0] count
);

  localparam int unsigned WAIT_CLOCKS = 32;
  localparam int unsigned SETTLE_CLOCKS = 16;
  localparam int unsigned COUNT_CLOCKS = 256;

  typedef enum logic [3:0] {
    POWER_WAIT,    // after reset, analog blocks settle, normal mode
    NORMAL,        // series switches on
    BREAK_SHORT,   // all switches off before the short
    SHORT_SETTLE,
    SHORT_COUNT,
    BREAK_STEP,    // all switches off before the step, short count shown
    STEP_SETTLE,   // short count still shown
    STEP_COUNT,
    STEP_DONE,     // step count shown until test falls
    BREAK_NORMAL   // all switches off before the series switches return
  } state_t;

  state_t state, state_next;
  logic [7:0] timer, timer_next;
  logic [8:0] ones, ones_next;
  logic [8:0] count_next;
  logic tdone_next;
  logic [1:0] test_sync;
  logic test_s;
  logic bs_fall;

  // two synchronizing flops for the level-sensitive test pin
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test};
  end
  assign test_s = test_sync[1];

  // bs changes after the rising edge, so sample it on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) bs_fall <= 1'b0;
    else bs_fall <= bs;
  end

  always_comb begin
    state_next = state;
    timer_next = timer + 8'd1;
    ones_next = ones;
    count_next = count;
    tdone_next = tdone;
    case (state)
      POWER_WAIT: begin
        if (timer == 8'(WAIT_CLOCKS - 1)) begin
          if (test_s) state_next = BREAK_SHORT;
          else state_next = NORMAL;
          timer_next = '0;
        end
      end
      NORMAL: begin
        timer_next = '0;
        if (test_s) state_next = BREAK_SHORT;
      end
      BREAK_SHORT: begin
        state_next = SHORT_SETTLE;
        timer_next = '0;
      end
      SHORT_SETTLE: begin
        if (timer == 8'(SETTLE_CLOCKS - 1)) begin
          state_next = SHORT_COUNT;
          timer_next = '0;
          ones_next = '0;
        end
      end
      SHORT_COUNT: begin
        ones_next = ones + {8'd0, bs_fall};
        if (timer == 8'(COUNT_CLOCKS - 1)) begin
          state_next = BREAK_STEP;
          timer_next = '0;
          count_next = ones_next;
          tdone_next = 1'b1;
        end
      end
      BREAK_STEP: begin
        state_next = STEP_SETTLE;
        timer_next = '0;
      end
      STEP_SETTLE: begin
        if (timer == 8'(SETTLE_CLOCKS - 1)) begin
          state_next = STEP_COUNT;
          timer_next = '0;
          ones_next = '0;
          tdone_next = 1'b0;
        end
      end
      STEP_COUNT: begin
        ones_next = ones + {8'd0, bs_fall};
        if (timer == 8'(COUNT_CLOCKS - 1)) begin
          state_next = STEP_DONE;
          timer_next = '0;
          count_next = ones_next;
          tdone_next = 1'b1;
        end
      end
      STEP_DONE: begin
        timer_next = '0;
      end
      BREAK_NORMAL: begin
        state_next = NORMAL;
        timer_next = '0;
      end
      default: begin
        state_next = BREAK_NORMAL;
        timer_next = '0;
      end
    endcase
    // test low leaves any test state through one clock with all switches off
    if (!test_s && state != POWER_WAIT && state != NORMAL) begin
      if (state == BREAK_NORMAL || state == BREAK_SHORT || state == BREAK_STEP)
        state_next = NORMAL;
      else
        state_next = BREAK_NORMAL;
      timer_next = '0;
      count_next = '0;
      tdone_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= POWER_WAIT;
      timer <= '0;
      ones <= '0;
      count <= '0;
      tdone <= 1'b0;
      ser_on <= 1'b1;
      short_on <= 1'b0;
      step_on <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      ones <= ones_next;
      count <= count_next;
      tdone <= tdone_next;
      // registered switch drives, decoded from the next state
      ser_on <= (state_next == POWER_WAIT || state_next == NORMAL);
      short_on <= (state_next == SHORT_SETTLE || state_next == SHORT_COUNT);
      step_on <= (state_next == STEP_SETTLE || state_next == STEP_COUNT || state_next == STEP_DONE);
    end
  end

endmodule
