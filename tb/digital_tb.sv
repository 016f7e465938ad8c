`timescale 1ns/1ps

module digital_tb;

  localparam real PERIOD = 156.25;
  localparam real BAND = 0.3;       // time a pin spends inside the input bridge's band
  localparam int POWER_WAIT = 32;
  localparam int SETTLE = 16;
  localparam int WINDOW = 256;
  localparam int SHORT_FIRST = 1 + SETTLE;
  localparam int SHORT_RESULT = SHORT_FIRST + WINDOW;
  localparam int STEP_ON = SHORT_RESULT + 1;
  localparam int STEP_FIRST = STEP_ON + SETTLE;
  localparam int STEP_RESULT = STEP_FIRST + WINDOW;
  localparam int SEQUENCE_LIMIT = POWER_WAIT + STEP_RESULT + 200;
  localparam int MESSAGE_LIMIT = 40;

  localparam int WAITING = 0;
  localparam int IDLE = 1;
  localparam int RUNNING = 2;
  localparam int LEAVING = 3;

  localparam int REGIONS = 10;
  string region_names[REGIONS] = '{"power wait", "normal", "break before short",
    "short settle", "short count", "break before step", "step settle", "step count",
    "step done", "break back to normal"};

  typedef enum int {ZEROS, ONES, HALF, FIVE_EIGHTHS, MARKERS, RANDOM} pattern_t;
  localparam int PATTERN_PAIRS = 6;
  pattern_t short_patterns[PATTERN_PAIRS] = '{HALF, ONES, ZEROS, MARKERS, RANDOM, FIVE_EIGHTHS};
  pattern_t step_patterns[PATTERN_PAIRS] = '{FIVE_EIGHTHS, ZEROS, ONES, MARKERS, RANDOM, HALF};

  // pins set at declaration raise no event at time zero, as d_cosim sets them
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b1;
  logic bs = 1'b0;
  logic [3:0] pins = 4'b0010;
  logic [13:0] outputs, expected;
  logic chop_d, ser_on, short_on, step_on, tdone;
  logic [8:0] count;
  int mode, position, short_ones, step_ones;

  int failures = 0;
  int checks = 0;
  int short_results = 0;
  int step_results = 0;
  int clocks_run = 0;
  int pattern_index = 0;
  pattern_t short_pattern = HALF;
  pattern_t step_pattern = FIVE_EIGHTHS;
  logic [15:0] lfsr = 16'hace1;
  logic [2:0] last_switches = 3'b100;
  int test_drops[REGIONS];
  int reset_drops[REGIONS];

  digital_cosim dut (.inputs(pins), .outputs(outputs));

  digital_model #(.POWER_WAIT(POWER_WAIT), .SETTLE(SETTLE), .WINDOW(WINDOW)) model (
    .clk(clk), .rst_n(rst_n), .test(test), .bs(bs), .outputs(expected),
    .mode(mode), .position(position), .short_ones(short_ones), .step_ones(step_ones)
  );

  assign {chop_d, ser_on, short_on, step_on, tdone, count} = outputs;

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= MESSAGE_LIMIT) $display("FAIL at %0.2f ns: %s", $realtime, what);
  endtask

  function automatic string describe(input logic [13:0] value);
    return $sformatf("chop %b ser %b short %b step %b tdone %b count %0d (%b)", value[13], value[12],
                     value[11], value[10], value[9], value[8:0], value[8:0]);
  endfunction

  // pin drive through the input bridge
  // each pin crosses the band as x, as z on every third change of that pin
  task automatic cross_band(input int bit_index, input logic value, inout int changes);
    changes++;
    pins[bit_index] = (changes % 3 == 0) ? 1'bz : 1'bx;
    #(BAND);
    pins[bit_index] = value;
  endtask

  int clk_changes = 0, rst_changes = 0, test_changes = 0, bs_changes = 0;
  always @(clk) cross_band(3, clk, clk_changes);
  always @(rst_n) cross_band(2, rst_n, rst_changes);
  always @(test) cross_band(1, test, test_changes);
  always @(bs) cross_band(0, bs, bs_changes);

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

  // bs patterns
  function automatic int known_ones(input pattern_t pattern);
    case (pattern)
      ZEROS: return 0;
      ONES: return WINDOW;
      HALF: return WINDOW / 2;
      FIVE_EIGHTHS: return WINDOW * 5 / 8;
      MARKERS: return 2;
      default: return -1;
    endcase
  endfunction

  // markers sit on the first and last sample of each window and on their outer neighbours
  function automatic logic pattern_bit(input pattern_t pattern, input int clock, input int p);
    case (pattern)
      ZEROS: return 1'b0;
      ONES: return 1'b1;
      HALF: return clock % 2 == 0;
      FIVE_EIGHTHS: return clock % 8 < 5;
      MARKERS: return p == SHORT_FIRST - 1 || p == SHORT_FIRST || p == SHORT_RESULT - 1
                      || p == SHORT_RESULT || p == STEP_FIRST - 1 || p == STEP_FIRST
                      || p == STEP_RESULT - 1 || p == STEP_RESULT;
      default: return lfsr[0];
    endcase
  endfunction

  // bs settles a few ns after the rising edge, as the comparator's latch does
  always @(posedge clk) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #5;
    if (mode == RUNNING && position == 0) begin
      short_pattern = short_patterns[pattern_index % PATTERN_PAIRS];
      step_pattern = step_patterns[pattern_index % PATTERN_PAIRS];
      pattern_index++;
    end
    if (mode == RUNNING && position >= STEP_ON) bs = pattern_bit(step_pattern, clocks_run, position);
    else bs = pattern_bit(short_pattern, clocks_run, position);
  end

  // outputs against the model, mid cycle and just before each rising edge
  task automatic compare(input string where);
    checks++;
    if (outputs !== expected)
      fail($sformatf("%s: %s, expected %s", where, describe(outputs), describe(expected)));
  endtask

  initial #(BAND + 0.2) compare("reset from time zero");
  always @(negedge rst_n) #(BAND + 0.5) compare("reset asserted");
  always @(negedge clk) compare("mid cycle");
  always @(negedge clk) #(PERIOD / 2 - 1) compare("before the rising edge");

  // the model's counts against the known density of each pattern
  always @(posedge clk) begin
    #1;
    if (mode == RUNNING && position == SHORT_RESULT) begin
      short_results++;
      if (known_ones(short_pattern) >= 0 && short_ones != known_ones(short_pattern))
        fail($sformatf("model short count %0d, pattern %s holds %0d", short_ones,
                       short_pattern.name(), known_ones(short_pattern)));
    end
  end

  // one result check a step window, however long the result is held
  bit step_result_seen = 1'b0;
  always @(posedge clk) begin
    #1;
    if (mode != RUNNING || position < STEP_RESULT) step_result_seen = 1'b0;
    else if (!step_result_seen) begin
      step_result_seen = 1'b1;
      step_results++;
      if (known_ones(step_pattern) >= 0 && step_ones != known_ones(step_pattern))
        fail($sformatf("model step count %0d, pattern %s holds %0d", step_ones,
                       step_pattern.name(), known_ones(step_pattern)));
    end
  end

  // break before make, checked on the outputs alone
  always @(negedge clk) begin
    if (int'(ser_on === 1'b1) + int'(short_on === 1'b1) + int'(step_on === 1'b1) > 1)
      fail("two switches on together");
    if (rst_n === 1'b1 && {ser_on, short_on, step_on} != last_switches && last_switches != 3'b000
        && {ser_on, short_on, step_on} != 3'b000)
      fail($sformatf("switches went from %b to %b without a clock all off", last_switches,
                     {ser_on, short_on, step_on}));
    last_switches = {ser_on, short_on, step_on};
  end

  function automatic int region();
    if (mode == WAITING) return 0;
    if (mode == IDLE) return 1;
    if (mode == LEAVING) return 9;
    if (position == 0) return 2;
    if (position < SHORT_FIRST) return 3;
    if (position < SHORT_RESULT) return 4;
    if (position == SHORT_RESULT) return 5;
    if (position < STEP_FIRST) return 6;
    if (position < STEP_RESULT) return 7;
    return 8;
  endfunction

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic apply_reset(input logic test_level);
    #(PERIOD / 4);
    rst_n = 1'b0;
    test = test_level;
    clocks(3);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // run until the model shows the step result, then hold it a few clocks
  task automatic finish_sequence(input string name);
    int n;
    n = 0;
    while (!(mode == RUNNING && position == STEP_RESULT) && n < SEQUENCE_LIMIT) begin
      @(posedge clk);
      #1;
      n++;
    end
    if (n >= SEQUENCE_LIMIT) fail($sformatf("%s: no step result after %0d clocks", name, n));
    clocks(3);
  endtask

  // test low at a fraction of the cycle after a clock, for a number of clocks
  // the model acts on the third rising edge, so its region after two edges is the one left
  task automatic drop_test(input int after_release, input real fraction, input int low_clocks);
    string name;
    name = $sformatf("test dropped %0d clocks after release", after_release);
    apply_reset(1'b1);
    clocks(after_release);
    #(PERIOD * fraction);
    test = 1'b0;
    clocks(2);
    #1;
    test_drops[region()]++;
    clocks(low_clocks);
    #(PERIOD * fraction);
    test = 1'b1;
    finish_sequence(name);
  endtask

  task automatic drop_reset(input int after_release, input real fraction, input logic test_level);
    apply_reset(test_level);
    clocks(after_release);
    #(PERIOD * fraction);
    reset_drops[region()]++;
    rst_n = 1'b0;
    clocks(2);
    #(PERIOD / 4);
    rst_n = 1'b1;
    if (test_level) finish_sequence($sformatf("sequence after reset at %0d", after_release));
    else clocks(POWER_WAIT + 20);
  endtask

  initial begin
    // clocks after release at each region boundary: break at 32, short count from 49,
    // step break at 305, step count from 322, step result at 578
    static int drops[$] = '{1, 20, 30, 31, 32, 33, 34, 35, 47, 48, 49, 50, 51, 150, 302, 303,
                            304, 305, 306, 307, 308, 319, 320, 321, 322, 323, 324, 450, 575,
                            576, 577, 578, 579, 580, 700};
    static real fractions[3] = '{0.125, 0.5, 0.875};
    static int low_clocks[4] = '{1, 2, 7, 40};

    // reset low and test high from time zero, the clock running
    clocks(3);
    #(PERIOD / 4);
    rst_n = 1'b1;
    finish_sequence("sequence from time zero");
    clocks(60);

    // test low, normal mode, then the whole sequence for each pattern pair
    for (int i = 0; i < PATTERN_PAIRS; i++) begin
      #(PERIOD / 3);
      test = 1'b0;
      clocks(100);
      #(PERIOD / 3);
      test = 1'b1;
      finish_sequence($sformatf("sequence %0d from normal mode", i));
    end

    // test low through reset, raised late in the wait, at its end and long after
    foreach (drops[i]) begin
      if (drops[i] <= POWER_WAIT + 8) begin
        apply_reset(1'b0);
        clocks(drops[i]);
        #(PERIOD * 0.6);
        test = 1'b1;
        finish_sequence($sformatf("test raised %0d clocks after release", drops[i]));
      end
    end

    // test pulses shorter than a clock are never sampled or sampled once
    apply_reset(1'b0);
    clocks(POWER_WAIT + 10);
    for (int i = 0; i < 4; i++) begin
      #(PERIOD * (0.1 + 0.3 * i));
      test = 1'b1;
      #(PERIOD * 0.5);
      test = 1'b0;
      clocks(10);
    end
    #(PERIOD / 2);
    test = 1'b1;
    finish_sequence("sequence after short test pulses");

    // test dropped in every region, for a glitch of one clock up to a long drop
    foreach (drops[i])
      drop_test(drops[i], fractions[i % 3], low_clocks[i % 4]);

    // test raised again inside the break back to normal mode
    apply_reset(1'b1);
    clocks(200);
    #(PERIOD / 2);
    test = 1'b0;
    clocks(3);
    #(PERIOD / 8);
    test = 1'b1;
    finish_sequence("test raised in the break back to normal");

    // reset dropped in every region, with test high and with test low
    foreach (drops[i]) drop_reset(drops[i], fractions[(i + 1) % 3], 1'b1);
    foreach (drops[i]) if (i % 4 == 0) drop_reset(drops[i], fractions[i % 3], 1'b0);

    // reset dropped inside the break back to normal mode
    apply_reset(1'b1);
    clocks(200);
    #(PERIOD / 2);
    test = 1'b0;
    clocks(3);
    #(PERIOD / 3);
    reset_drops[region()]++;
    rst_n = 1'b0;
    clocks(2);
    #(PERIOD / 4);
    rst_n = 1'b1;
    clocks(POWER_WAIT + 20);
    #(PERIOD / 2);
    test = 1'b1;
    finish_sequence("sequence after reset in the break back to normal");

    // reset pulse shorter than a clock inside a count
    apply_reset(1'b1);
    clocks(200);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #(PERIOD / 5);
    rst_n = 1'b1;
    finish_sequence("sequence after a short reset pulse");

    // every region reached by a drop of each kind
    for (int r = 0; r < REGIONS; r++) begin
      $display("drops in %s: test %0d, reset %0d", region_names[r], test_drops[r], reset_drops[r]);
      if (test_drops[r] == 0 && r != 1 && r != 9) fail($sformatf("no test drop in %s", region_names[r]));
      if (reset_drops[r] == 0) fail($sformatf("no reset drop in %s", region_names[r]));
    end
    if (short_results < 40 || step_results < 40)
      fail($sformatf("only %0d short and %0d step results", short_results, step_results));

    $display("checks = %0d", checks);
    $display("short_results = %0d", short_results);
    $display("step_results = %0d", step_results);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "digital_tb failed");
    $finish;
  end

endmodule

// behavioural reference of the divider and the production-test sequence, on clean pins
module digital_model #(
  parameter int POWER_WAIT = 32,
  parameter int SETTLE = 16,
  parameter int WINDOW = 256,
  parameter int DIVIDE = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic        bs,
  output logic [13:0] outputs,
  output int          mode,
  output int          position,
  output int          short_ones,
  output int          step_ones
);

  localparam int WAITING = 0;
  localparam int IDLE = 1;
  localparam int RUNNING = 2;
  localparam int LEAVING = 3;

  // positions in clocks from the break that ends normal mode
  localparam int SHORT_ON = 1;
  localparam int SHORT_FIRST = SHORT_ON + SETTLE;
  localparam int SHORT_RESULT = SHORT_FIRST + WINDOW;
  localparam int STEP_ON = SHORT_RESULT + 1;
  localparam int STEP_FIRST = STEP_ON + SETTLE;
  localparam int STEP_RESULT = STEP_FIRST + WINDOW;

  // the silicon holds its reset values while RST_N is low from power-up
  int released_clocks = 0;
  logic [1:0] test_seen = 2'b00;
  logic chop_d, ser_on, short_on, step_on, tdone;
  logic [8:0] count;

  initial begin
    mode = WAITING;
    position = -1;
    short_ones = 0;
    step_ones = 0;
  end

  function automatic bit in_short_window(input int p);
    return p >= SHORT_FIRST && p < SHORT_RESULT;
  endfunction

  function automatic bit in_step_window(input int p);
    return p >= STEP_FIRST && p < STEP_RESULT;
  endfunction

  // the sequence position advances on each rising edge, test through two flops
  always @(posedge clk or negedge rst_n) begin : advance
    bit test_high;
    if (!rst_n) begin
      released_clocks = 0;
      test_seen = 2'b00;
      mode = WAITING;
      position = -1;
    end else begin
      test_high = test_seen[1];
      test_seen = {test_seen[0], test};
      released_clocks++;

      case (mode)
        WAITING:
          if (released_clocks == POWER_WAIT) begin
            mode = test_high ? RUNNING : IDLE;
            position = test_high ? 0 : -1;
          end
        IDLE:
          if (test_high) begin
            mode = RUNNING;
            position = 0;
          end
        RUNNING:
          if (!test_high) begin
            // a break already has every switch off, so normal mode follows at once
            mode = (position == 0 || position == SHORT_RESULT) ? IDLE : LEAVING;
            position = -1;
          end else if (position < STEP_RESULT) begin
            position++;
          end
        LEAVING: mode = IDLE;
        default: mode = IDLE;
      endcase

      if (mode == RUNNING && position == 0) begin
        short_ones = 0;
        step_ones = 0;
      end
    end
  end

  // bs is counted where it is settled, at the falling edge inside each window
  always @(negedge clk) begin
    if (rst_n === 1'b1 && mode == RUNNING) begin
      if (in_short_window(position)) short_ones += int'(bs === 1'b1);
      if (in_step_window(position)) step_ones += int'(bs === 1'b1);
    end
  end

  always_comb begin
    chop_d = ((released_clocks % DIVIDE) >= DIVIDE / 2);
    ser_on = (mode == WAITING || mode == IDLE);
    short_on = (mode == RUNNING && position >= SHORT_ON && position < SHORT_RESULT);
    step_on = (mode == RUNNING && position >= STEP_ON);
    tdone = (mode == RUNNING && ((position >= SHORT_RESULT && position < STEP_FIRST)
                                 || position >= STEP_RESULT));
    if (mode == RUNNING && position >= STEP_RESULT) count = 9'(step_ones);
    else if (mode == RUNNING && position >= SHORT_RESULT) count = 9'(short_ones);
    else count = 9'd0;
  end

  assign outputs = {chop_d, ser_on, short_on, step_on, tdone, count};

endmodule
