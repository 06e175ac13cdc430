module one_inverter (a, y);
  input a;
  output y;
  INV_1 u_1 (.A(a), .Y(y));
endmodule
