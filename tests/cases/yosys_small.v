// ==============================================================================
// yosys_small.v  Small netlist in the form of Yosys's output
// ==============================================================================

module small(clk, rst_n, code, done, spare);
  wire _0_;
  wire _1_;
  wire [1:0] \count.q ;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [2:0] code;
  wire [2:0] code;
  output done;
  wire done;
  output spare;
  wire spare;
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\count.q [0]),
    .Q_N(_0_),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(_1_),
    .Q(\count.q [1]),
    .RESET_B(rst_n)
  );
  sg13g2_xor2_1 _4_ (
    .A(\count.q [0]),
    .B(\count.q [1]),
    .X(_1_)
  );
  sg13g2_and2_1 _5_ (
    .A(\count.q [1]),
    .B(1'h1),
    .X(done)
  );
  assign code = { 1'h0, \count.q  };
  assign spare = 1'b1;
endmodule
