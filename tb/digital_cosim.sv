`timescale 1ns/1ps

// simulation only; d_cosim puts the first node of each vector on its leftmost bit
module digital_cosim (
  input  logic [3:0]  inputs,
  output logic [13:0] outputs
);

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic bs = 1'b0;
  logic chop_d, ser_on, short_on, step_on, tdone;
  logic [8:0] count;

  // keep the last 0 or 1: the input bridge passes x inside its band, an edge to Verilog
  always @(inputs) begin
    if (inputs[3] === 1'b0 || inputs[3] === 1'b1) clk = inputs[3];
    if (inputs[2] === 1'b0 || inputs[2] === 1'b1) rst_n = inputs[2];
    if (inputs[1] === 1'b0 || inputs[1] === 1'b1) test = inputs[1];
    if (inputs[0] === 1'b0 || inputs[0] === 1'b1) bs = inputs[0];
  end

  // read the pins once all processes wait: d_cosim sets them before any process starts,
  // so a pin low from time zero is otherwise no reset edge
  initial begin
    #0;
    rst_n = (inputs[2] === 1'b1);
    clk = (inputs[3] === 1'b1);
    test = (inputs[1] === 1'b1);
    bs = (inputs[0] === 1'b1);
  end

  digital core (
    .clk(clk),
    .rst_n(rst_n),
    .test(test),
    .bs(bs),
    .chop_d(chop_d),
    .ser_on(ser_on),
    .short_on(short_on),
    .step_on(step_on),
    .tdone(tdone),
    .count(count)
  );

  assign outputs = {chop_d, ser_on, short_on, step_on, tdone, count};

endmodule
