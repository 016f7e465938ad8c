`timescale 1ns/1ps

module digital (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       bs,
  output logic       chop_d,
  output logic       ser_on,
  output logic       short_on,
  output logic       step_on,
  output logic       tdone,
  output logic [8:0] count
);

  chop_divider divider (
    .clk(clk),
    .rst_n(rst_n),
    .chop_d(chop_d)
  );

  ctrl controller (
    .clk(clk),
    .rst_n(rst_n),
    .test(test),
    .bs(bs),
    .ser_on(ser_on),
    .short_on(short_on),
    .step_on(step_on),
    .tdone(tdone),
    .count(count)
  );

endmodule
