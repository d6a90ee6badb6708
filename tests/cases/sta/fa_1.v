// One full adder between ports, for sta.test: a, b and ci in, co out, S left open.
module fa_top (a, b, ci, co);
  input a, b, ci;
  output co;

  fa_1 adder (.A(a), .B(b), .CI(ci), .CO(co));
endmodule
