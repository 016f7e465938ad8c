`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 156.25;
  localparam real BAND = 0.3;
  localparam real POLL = 0.5;
  localparam int CASES = 5;
  localparam logic [13:0] RESET_VALUES = {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 9'd0};
  localparam int MESSAGE_LIMIT = 20;

  // pin vectors {clk, rst_n, test, bs}, set at declaration as d_cosim sets them, without an event
  logic [3:0] pins[CASES] = '{4'b0010, 4'b0000, 4'b1010, 4'bxxxx, 4'b0010};
  logic [13:0] outputs[CASES];
  real reset_since[CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  int unknown_outputs = 0;
  int reset_failures = 0;
  int samples = 0;
  int finished = 0;

  task automatic report_unknown(input int index, input string when);
    unknown_outputs++;
    if (unknown_outputs <= MESSAGE_LIMIT)
      $display("UNKNOWN in case %0d at %0.2f ns (%s): %b", index, $realtime, when, outputs[index]);
  endtask

  for (genvar i = 0; i < CASES; i++) begin : cases
    digital_cosim dut (.inputs(pins[i]), .outputs(outputs[i]));

    always @(outputs[i])
      if ($realtime > 0 && $isunknown(outputs[i])) report_unknown(i, "on a change");
  end

  // every output known at every poll after time zero, reset values while reset is held
  initial begin
    #(POLL);
    forever begin
      for (int i = 0; i < CASES; i++) begin
        samples++;
        if ($isunknown(outputs[i])) report_unknown(i, "polled");
        else if (pins[i][2] !== 1'b1 && $realtime - reset_since[i] > 2 * BAND
                 && outputs[i] !== RESET_VALUES) begin
          reset_failures++;
          if (reset_failures <= MESSAGE_LIMIT)
            $display("FAIL in case %0d at %0.2f ns: %b in reset, expected %b", i, $realtime,
                     outputs[i], RESET_VALUES);
        end
      end
      #(POLL);
    end
  end

  task automatic set_pin(input int index, input int bit_index, input logic value);
    if (bit_index == 2 && value === 1'b0) reset_since[index] = $realtime;
    pins[index][bit_index] = 1'bx;
    #(BAND);
    pins[index][bit_index] = value;
  endtask

  // one clock from low, bs changing a few ns after the rising edge
  task automatic run_clocks(input int index, input int n);
    repeat (n) begin
      set_pin(index, 3, 1'b1);
      #5;
      set_pin(index, 0, pins[index][0] !== 1'b1);
      #(PERIOD / 2 - 5 - 2 * BAND);
      set_pin(index, 3, 1'b0);
      #(PERIOD / 2 - BAND);
    end
  endtask

  task automatic release_reset(input int index);
    #(PERIOD / 4);
    set_pin(index, 2, 1'b1);
  endtask

  // reset low and test high from time zero, the clock running from time zero
  initial begin
    #(PERIOD / 2);
    run_clocks(0, 3);
    release_reset(0);
    run_clocks(0, 400);
    finished++;
  end

  // clock stopped low through reset, then started
  initial begin
    #(PERIOD * 10);
    run_clocks(1, 3);
    release_reset(1);
    run_clocks(1, 100);
    finished++;
  end

  // clock high and stopped at time zero, then started
  initial begin
    #(PERIOD * 10);
    set_pin(2, 3, 1'b0);
    run_clocks(2, 3);
    release_reset(2);
    run_clocks(2, 100);
    finished++;
  end

  // every pin inside the band at time zero, leaving it as the supply ramps
  initial begin
    #2;
    pins[3] = 4'b0000;
    reset_since[3] = $realtime;
    #8;
    run_clocks(3, 5);
    release_reset(3);
    run_clocks(3, 100);
    finished++;
  end

  // reset asserted with the clock stopped in the short, then released
  initial begin
    #(PERIOD / 2);
    run_clocks(4, 3);
    release_reset(4);
    run_clocks(4, 60);
    #(PERIOD / 3);
    set_pin(4, 2, 1'b0);
    #(PERIOD * 10);
    run_clocks(4, 3);
    release_reset(4);
    run_clocks(4, 100);
    finished++;
  end

  initial begin
    wait (finished == CASES);
    #(PERIOD);
    $display("samples = %0d", samples);
    $display("reset_failures = %0d", reset_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (reset_failures != 0 || unknown_outputs != 0) $fatal(1, "logic_reset_tb failed");
    $finish;
  end

endmodule
