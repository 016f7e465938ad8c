`timescale 1ns/1ps

module chop_divider (
  input  logic clk,
  input  logic rst_n,
  output logic chop_d
);

  logic [4:0] phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else phase <= phase + 5'd1;
  end

  assign chop_d = phase[4];

endmodule
