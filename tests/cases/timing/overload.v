// One INV_1 driving seventeen: 51 fF of pins against its 50 fF max_capacitance.
module overload (a, y);
  input a;
  output [16:0] y;
  wire n;
  INV_1 u_drive (.A(a), .Y(n));
  INV_1 u_load_0 (.A(n), .Y(y[0]));
  INV_1 u_load_1 (.A(n), .Y(y[1]));
  INV_1 u_load_2 (.A(n), .Y(y[2]));
  INV_1 u_load_3 (.A(n), .Y(y[3]));
  INV_1 u_load_4 (.A(n), .Y(y[4]));
  INV_1 u_load_5 (.A(n), .Y(y[5]));
  INV_1 u_load_6 (.A(n), .Y(y[6]));
  INV_1 u_load_7 (.A(n), .Y(y[7]));
  INV_1 u_load_8 (.A(n), .Y(y[8]));
  INV_1 u_load_9 (.A(n), .Y(y[9]));
  INV_1 u_load_10 (.A(n), .Y(y[10]));
  INV_1 u_load_11 (.A(n), .Y(y[11]));
  INV_1 u_load_12 (.A(n), .Y(y[12]));
  INV_1 u_load_13 (.A(n), .Y(y[13]));
  INV_1 u_load_14 (.A(n), .Y(y[14]));
  INV_1 u_load_15 (.A(n), .Y(y[15]));
  INV_1 u_load_16 (.A(n), .Y(y[16]));
endmodule
