// The input port a drives seventeen INV_1: 51 fF of pins against the 50 fF that the block's SDC allows a port.
module port_overload (a, y);
  input a;
  output [16:0] y;
  INV_1 u_load_0 (.A(a), .Y(y[0]));
  INV_1 u_load_1 (.A(a), .Y(y[1]));
  INV_1 u_load_2 (.A(a), .Y(y[2]));
  INV_1 u_load_3 (.A(a), .Y(y[3]));
  INV_1 u_load_4 (.A(a), .Y(y[4]));
  INV_1 u_load_5 (.A(a), .Y(y[5]));
  INV_1 u_load_6 (.A(a), .Y(y[6]));
  INV_1 u_load_7 (.A(a), .Y(y[7]));
  INV_1 u_load_8 (.A(a), .Y(y[8]));
  INV_1 u_load_9 (.A(a), .Y(y[9]));
  INV_1 u_load_10 (.A(a), .Y(y[10]));
  INV_1 u_load_11 (.A(a), .Y(y[11]));
  INV_1 u_load_12 (.A(a), .Y(y[12]));
  INV_1 u_load_13 (.A(a), .Y(y[13]));
  INV_1 u_load_14 (.A(a), .Y(y[14]));
  INV_1 u_load_15 (.A(a), .Y(y[15]));
  INV_1 u_load_16 (.A(a), .Y(y[16]));
endmodule
