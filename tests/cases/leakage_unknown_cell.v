// An inverter and a cell that no Liberty holds
module biquad_cal(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 first (.A(a), .Y(y));
  sg13g2_inv_9 second (.A(a), .Y(z));
endmodule
