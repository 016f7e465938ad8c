`timescale 1ns/1ps

// self-checking bench of ctrl: reset, normal sequence, test and reset dropped in each state
module ctrl_tb;

  localparam real PERIOD = 156.25;
  localparam int SHORT_ONES = 128;  // bs one in two clocks while the short is on
  localparam int STEP_ONES = 160;   // bs five in eight clocks while the step is on

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic bs = 1'b0;
  logic ser_on, short_on, step_on, tdone;
  logic [8:0] count;

  int failures = 0;
  int unknown_outputs = 0;
  bit checking = 1'b0;
  int cycle = 0;          // rising edges since reset was released
  int phase = 0;
  logic [2:0] last_on = 3'b100;
  bit [15:0] test_drop_states = '0;
  bit [15:0] reset_drop_states = '0;

  ctrl dut (.clk(clk), .rst_n(rst_n), .test(test), .bs(bs), .ser_on(ser_on),
            .short_on(short_on), .step_on(step_on), .tdone(tdone), .count(count));

  always #(PERIOD / 2) clk = ~clk;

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

  // every output known, one switch at most, a clock with all off between changes
  always @(negedge clk) begin
    if (checking) begin
      if (^{ser_on, short_on, step_on, tdone, count} === 1'bx) begin
        unknown_outputs++;
        $display("UNKNOWN at %0t ns: %b %b %b %b %b", $time, ser_on, short_on, step_on, tdone, count);
      end
      if (int'(ser_on) + int'(short_on) + int'(step_on) > 1)
        fail("two switches on together");
      if ({ser_on, short_on, step_on} != last_on && last_on != 3'b000
          && {ser_on, short_on, step_on} != 3'b000 && rst_n)
        fail("switches changed without a clock all off");
      last_on = {ser_on, short_on, step_on};
    end
  end

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic check_normal(input string where);
    if (ser_on !== 1'b1 || short_on !== 1'b0 || step_on !== 1'b0 || tdone !== 1'b0)
      fail($sformatf("%s: not in normal mode (ser %b short %b step %b tdone %b)",
                     where, ser_on, short_on, step_on, tdone));
  endtask

  task automatic apply_reset();
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_normal("during reset");
    if (count !== 9'd0) fail("count not cleared by reset");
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
    if (done_short - short_rise != 320)
      fail($sformatf("%s: short lasted %0d clocks, expected 64 + 256", name, done_short - short_rise));
    if (step_rise - short_fall != 1) fail($sformatf("%s: no single break before the step", name));
    if (tdone_fall - step_rise != 64)
      fail($sformatf("%s: short count shown %0d clocks into the step, expected 64", name, tdone_fall - step_rise));
    if (done_step - step_rise != 320)
      fail($sformatf("%s: step lasted %0d clocks, expected 64 + 256", name, done_step - step_rise));
    clocks(5);
    #1;
    if (tdone !== 1'b1 || count !== 9'(STEP_ONES) || step_on !== 1'b1)
      fail($sformatf("%s: step result not held", name));
  endtask

  // test low returns to normal within the two synchronizing flops and one break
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
    static int drops[$] = '{1, 60, 125, 126, 127, 128, 129, 130, 131, 190, 200, 300, 446, 447, 448,
                     449, 450, 451, 452, 480, 511, 512, 513, 514, 515, 600, 767, 768, 769,
                     770, 771, 800};
    $display("ctrl_tb: reset, normal sequence, %0d test drops, %0d reset drops", drops.size(), drops.size());

    // reset with the clock running and with test high through it
    test = 1'b1;
    #(PERIOD * 2.3);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check_normal("reset");
    if (^{ser_on, short_on, step_on, tdone, count} === 1'bx) begin
      unknown_outputs++;
      fail("unknown output after reset");
    end
    clocks(3);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // normal sequence, test high from the supply ramp
    run_sequence("sequence from reset", 128);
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
      test_drop_states[dut.state] = 1'b1;
      expect_return($sformatf("test dropped at cycle %0d", drops[i]));
      test = 1'b1;
      run_sequence($sformatf("sequence after test drop at %0d", drops[i]), -1);
    end

    // reset dropped in each state, then the whole sequence from reset
    foreach (drops[i]) begin
      test = 1'b1;
      apply_reset();
      clocks(drops[i]);
      #(PERIOD / 3);
      reset_drop_states[dut.state] = 1'b1;
      rst_n = 1'b0;
      #1;
      check_normal($sformatf("reset dropped at cycle %0d", drops[i]));
      if (count !== 9'd0) fail($sformatf("reset dropped at cycle %0d: count not cleared", drops[i]));
      clocks(2);
      #(PERIOD / 4);
      rst_n = 1'b1;
      run_sequence($sformatf("sequence after reset drop at %0d", drops[i]), 128);
    end

    // reset dropped in normal mode and in the break that leads back to it
    test = 1'b0;
    apply_reset();
    clocks(200);
    #(PERIOD / 3);
    reset_drop_states[dut.state] = 1'b1;
    rst_n = 1'b0;
    #1;
    check_normal("reset dropped in normal mode");
    clocks(2);
    #(PERIOD / 4);
    rst_n = 1'b1;
    test = 1'b1;
    run_sequence("sequence after reset drop in normal mode", 128);
    test = 1'b0;
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    #(PERIOD / 3);
    reset_drop_states[dut.state] = 1'b1;
    rst_n = 1'b0;
    #1;
    check_normal("reset dropped in the break back to normal");
    clocks(2);
    #(PERIOD / 4);
    rst_n = 1'b1;
    test = 1'b1;
    run_sequence("sequence after reset drop in the break", 128);

    $display("test drop states covered = %0d", $countones(test_drop_states));
    $display("reset drop states covered = %0d", $countones(reset_drop_states));
    if ($countones(test_drop_states) < 8) fail("test drop missed a state");
    if ($countones(reset_drop_states) < 10) fail("reset drop missed a state");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
