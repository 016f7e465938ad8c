`timescale 1ns/1ps

module digital_tb;

  localparam real PERIOD = 156.25;
  localparam real BAND = 0.3;       // time a pin spends inside the input bridge's band
  localparam int SHORT_ONES = 128;  // bs one in two clocks while the short is on
  localparam int STEP_ONES = 160;   // bs five in eight clocks while the step is on
  localparam int POWER_WAIT = 32;
  localparam int SETTLE = 16;
  localparam int WINDOW = 256;

  // pins low from time zero without an event, as d_cosim sets them; test high from the ramp
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b1;
  logic bs = 1'b0;
  logic [3:0] pins = 4'b0010;
  logic [13:0] outputs;
  logic chop_d, ser_on, short_on, step_on, tdone;
  logic [8:0] count;

  int failures = 0;
  int unknown_outputs = 0;
  int cycle = 0;          // rising edges since reset was released
  int clocks_run = 0;
  int phase = 0;
  int chopper_periods = 0;
  int chopper_rise = -1;
  int chopper_period_min = 1 << 30;
  int chopper_period_max = 0;
  logic [2:0] last_on = 3'b100;
  bit [15:0] test_drop_states = '0;
  bit [15:0] reset_drop_states = '0;

  digital_cosim dut (.inputs(pins), .outputs(outputs));

  assign {chop_d, ser_on, short_on, step_on, tdone, count} = outputs;

  always #(PERIOD / 2) clk = ~clk;

  // each pin crosses the band as x, as z on every third change of that pin
  task automatic drive_pin(input int bit_index, input logic value, inout int changes);
    changes++;
    pins[bit_index] = (changes % 3 == 0) ? 1'bz : 1'bx;
    #(BAND);
    pins[bit_index] = value;
  endtask

  int clk_changes = 0, rst_changes = 0, test_changes = 0, bs_changes = 0;
  always @(clk) drive_pin(3, clk, clk_changes);
  always @(rst_n) drive_pin(2, rst_n, rst_changes);
  always @(test) drive_pin(1, test, test_changes);
  always @(bs) drive_pin(0, bs, bs_changes);

  // clock noise inside the band that returns to the same level: no edge
  always @(posedge clk) begin
    clocks_run++;
    if (clocks_run % 5 == 2) begin
      #(PERIOD / 4);
      pins[3] = 1'bx;
      #0.2;
      pins[3] = clk;
    end else if (clocks_run % 7 == 4) begin
      #(PERIOD * 3 / 4);
      pins[3] = 1'bz;
      #0.2;
      pins[3] = clk;
    end
  end

  // bs changes shortly after the rising edge, with a pattern of known density
  always @(posedge clk) begin
    phase <= (phase + 1) % 8;
    #3;
    if (short_on) bs <= (phase % 2 == 0);
    else if (step_on) bs <= (phase < 5);
    else bs <= (phase < 3);
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else cycle <= cycle + 1;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, what);
  endtask

  // every output known from time zero, also between clocks
  always @(outputs) begin
    if ($realtime > 0 && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns: %b", $time, outputs);
    end
  end

  // chop_d after n rising edges since release is bit 4 of n, low in reset
  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b0 && chop_d !== 1'b0)
      fail($sformatf("chop_d %b in reset", chop_d));
    if (rst_n === 1'b1 && chop_d !== 1'(cycle >> 4))
      fail($sformatf("chop_d %b after %0d clocks from reset", chop_d, cycle));
  end

  // chopper period in clocks between rising edges of one reset
  always @(negedge rst_n) chopper_rise = -1;
  always @(posedge chop_d) begin
    if (chopper_rise >= 0) begin
      chopper_periods++;
      if (cycle - chopper_rise < chopper_period_min) chopper_period_min = cycle - chopper_rise;
      if (cycle - chopper_rise > chopper_period_max) chopper_period_max = cycle - chopper_rise;
    end
    chopper_rise = cycle;
  end

  // one switch at most, a clock with all off between changes, every output known
  always @(negedge clk) begin
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns: %b", $time, outputs);
    end
    if (int'(ser_on) + int'(short_on) + int'(step_on) > 1)
      fail("two switches on together");
    if ({ser_on, short_on, step_on} != last_on && last_on != 3'b000
        && {ser_on, short_on, step_on} != 3'b000 && rst_n)
      fail("switches changed without a clock all off");
    last_on = {ser_on, short_on, step_on};
  end

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic check_normal(input string where);
    if (ser_on !== 1'b1 || short_on !== 1'b0 || step_on !== 1'b0 || tdone !== 1'b0)
      fail($sformatf("%s: not in normal mode (ser %b short %b step %b tdone %b)",
                     where, ser_on, short_on, step_on, tdone));
  endtask

  task automatic check_reset(input string where);
    check_normal(where);
    if (count !== 9'd0) fail($sformatf("%s: count not cleared", where));
    if (chop_d !== 1'b0) fail($sformatf("%s: chop_d not low", where));
  endtask

  task automatic apply_reset();
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_reset("during reset");
    clocks(3);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // one whole test sequence: short, count, step, count; timing relative to the first break
  task automatic run_sequence(input string name, input int expect_ser_off);
    int ser_off, short_rise, short_fall, step_rise, done_short, tdone_fall, done_step;
    int timeout;
    timeout = 0;
    while (ser_on === 1'b1 && timeout < 2000) begin @(posedge clk); #1; timeout++; end
    ser_off = cycle;
    if (expect_ser_off >= 0 && ser_off != expect_ser_off)
      fail($sformatf("%s: series switches off at cycle %0d, expected %0d", name, ser_off, expect_ser_off));
    while (short_on !== 1'b1 && timeout < 2000) begin @(posedge clk); #1; timeout++; end
    short_rise = cycle;
    while (tdone !== 1'b1 && timeout < 2000) begin @(posedge clk); #1; timeout++; end
    done_short = cycle;
    if (short_on !== 1'b0) fail($sformatf("%s: short still on with the short count", name));
    short_fall = cycle;
    if (count !== 9'(SHORT_ONES))
      fail($sformatf("%s: short count %0d, expected %0d", name, count, SHORT_ONES));
    while (step_on !== 1'b1 && timeout < 2000) begin @(posedge clk); #1; timeout++; end
    step_rise = cycle;
    while (tdone !== 1'b0 && timeout < 2000) begin
      if (count !== 9'(SHORT_ONES)) fail($sformatf("%s: short count not held", name));
      @(posedge clk); #1; timeout++;
    end
    tdone_fall = cycle;
    while (tdone !== 1'b1 && timeout < 2000) begin @(posedge clk); #1; timeout++; end
    done_step = cycle;
    if (count !== 9'(STEP_ONES))
      fail($sformatf("%s: step count %0d, expected %0d", name, count, STEP_ONES));
    if (timeout >= 2000) fail($sformatf("%s: sequence did not finish", name));
    if (short_rise - ser_off != 1) fail($sformatf("%s: no single break before the short", name));
    if (done_short - short_rise != SETTLE + WINDOW)
      fail($sformatf("%s: short lasted %0d clocks, expected %0d + %0d", name,
                     done_short - short_rise, SETTLE, WINDOW));
    if (step_rise - short_fall != 1) fail($sformatf("%s: no single break before the step", name));
    if (tdone_fall - step_rise != SETTLE)
      fail($sformatf("%s: short count shown %0d clocks into the step, expected %0d", name,
                     tdone_fall - step_rise, SETTLE));
    if (done_step - step_rise != SETTLE + WINDOW)
      fail($sformatf("%s: step lasted %0d clocks, expected %0d + %0d", name,
                     done_step - step_rise, SETTLE, WINDOW));
    clocks(5);
    #1;
    if (tdone !== 1'b1 || count !== 9'(STEP_ONES) || step_on !== 1'b1)
      fail($sformatf("%s: step result not held", name));
  endtask

  // test low returns to normal within the two synchronizing flops and one break
  // drop reset a third of a clock after an edge, check it, release and run the sequence again
  task automatic drop_reset(input string where);
    #(PERIOD / 3);
    reset_drop_states[dut.core.controller.state] = 1'b1;
    rst_n = 1'b0;
    #1;
    check_reset($sformatf("reset dropped %s", where));
    clocks(2);
    #(PERIOD / 4);
    rst_n = 1'b1;
    test = 1'b1;
    run_sequence($sformatf("sequence after reset drop %s", where), POWER_WAIT);
  endtask

  task automatic expect_return(input string name);
    int n;
    n = 0;
    #1;
    while ((ser_on !== 1'b1 || tdone !== 1'b0) && n < 10) begin @(posedge clk); #1; n++; end
    if (n > 4) fail($sformatf("%s: back to normal after %0d clocks, expected 4 or less", name, n));
    if (count !== 9'd0) fail($sformatf("%s: count not cleared", name));
    clocks(20);
    #1;
    check_normal(name);
  endtask

  initial begin
    // drops around each state boundary: break at 32, count at 49, step at 305 and 322, done at 578
    static int drops[$] = '{1, 20, 29, 30, 31, 32, 33, 34, 35, 46, 56, 156, 302, 303, 304,
                     305, 306, 307, 308, 314, 319, 320, 321, 322, 323, 408, 575, 576, 577,
                     578, 579, 608};
    $display("digital_tb: reset from time zero, normal sequence, %0d test drops, %0d reset drops",
             drops.size(), drops.size());

    // reset low and test high from time zero, the clock running
    #(BAND + 0.2);
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      fail("unknown output with reset low from time zero");
    end
    check_reset("reset from time zero");
    clocks(3);
    #1;
    check_reset("reset from time zero, three clocks on");
    #(PERIOD / 4);
    rst_n = 1'b1;

    // normal sequence, test high from the supply ramp
    run_sequence("sequence from reset", POWER_WAIT);
    clocks(50);
    #1;
    if (tdone !== 1'b1 || step_on !== 1'b1) fail("step result lost while test stays high");

    // test low through reset, high in normal mode
    test = 1'b0;
    apply_reset();
    clocks(300);
    #1;
    check_normal("normal mode before test");
    test = 1'b1;
    run_sequence("sequence from normal mode", -1);

    // test dropped in each state, then the sequence again
    foreach (drops[i]) begin
      test = 1'b1;
      apply_reset();
      clocks(drops[i]);
      #(PERIOD / 8);
      test = 1'b0;
      @(posedge clk);
      @(posedge clk);
      #1;
      test_drop_states[dut.core.controller.state] = 1'b1;
      expect_return($sformatf("test dropped at cycle %0d", drops[i]));
      test = 1'b1;
      run_sequence($sformatf("sequence after test drop at %0d", drops[i]), -1);
    end

    // reset dropped in each state, then the whole sequence from reset
    foreach (drops[i]) begin
      test = 1'b1;
      apply_reset();
      clocks(drops[i]);
      drop_reset($sformatf("at cycle %0d", drops[i]));
    end

    // reset dropped in normal mode and in the break that leads back to it
    test = 1'b0;
    apply_reset();
    clocks(200);
    drop_reset("in normal mode");
    test = 1'b0;
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    drop_reset("in the break back to normal");

    $display("test drop states covered = %0d", $countones(test_drop_states));
    $display("reset drop states covered = %0d", $countones(reset_drop_states));
    $display("chopper periods = %0d", chopper_periods);
    $display("chopper period min = %0d", chopper_period_min);
    $display("chopper period max = %0d", chopper_period_max);
    if ($countones(test_drop_states) < 8) fail("test drop missed a state");
    if ($countones(reset_drop_states) < 10) fail("reset drop missed a state");
    if (chopper_periods < 100 || chopper_period_min != 32 || chopper_period_max != 32)
      fail("chopper period not 32 clocks");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "digital_tb failed");
    $finish;
  end

endmodule
