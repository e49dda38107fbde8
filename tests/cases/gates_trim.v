/* Synthesized register netlist, kept as a converter test case */

module ishrms_trim(reset_n, load, data, code);
  input reset_n;
  wire reset_n;
  input load;
  wire load;
  input [5:0] data;
  wire [5:0] data;
  output [5:0] code;
  wire [5:0] code;
  wire _0_;
  wire _1_;
  sg13g2_inv_1 _2_ (
    .A(data[5]),
    .Y(_1_)
  );
  sg13g2_inv_1 _3_ (
    .A(_0_),
    .Y(code[5])
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(load),
    .D(data[0]),
    .Q(code[0]),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 _5_ (
    .CLK(load),
    .D(data[1]),
    .Q(code[1]),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 _6_ (
    .CLK(load),
    .D(data[2]),
    .Q(code[2]),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 _7_ (
    .CLK(load),
    .D(data[3]),
    .Q(code[3]),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 _8_ (
    .CLK(load),
    .D(data[4]),
    .Q(code[4]),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 _9_ (
    .CLK(load),
    .D(_1_),
    .Q(_0_),
    .RESET_B(reset_n)
  );
endmodule
