// Two inverters in a chain and a nand2 of the kit, for the leakage report's known answer
module biquad_cal(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire mid;
  sg13g2_inv_1 first (.A(a), .Y(mid));
  sg13g2_inv_1 second (.A(mid), .Y(y));
  sg13g2_nand2_1 gate (.A(a), .B(b), .Y(z));
endmodule
