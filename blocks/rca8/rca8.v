// rca8: 8-bit ripple-carry adder {co, s} = a + b + ci, inputs and outputs registered, one clock.
// Synthesised by OpenROAD-flow-scripts; every bit becomes a ufa_sg13g2 full adder through the
// library's ripple $lcu map and ADDER_MAP_FILE (README.md, "Blocks").
module rca8 (
  input  wire       clk,
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire       ci,
  output reg  [7:0] s,
  output reg        co
);
  reg [7:0] a_q, b_q;
  reg       ci_q;

  always @(posedge clk) begin
    a_q     <= a;
    b_q     <= b;
    ci_q    <= ci;
    {co, s} <= a_q + b_q + ci_q;
  end
endmodule
