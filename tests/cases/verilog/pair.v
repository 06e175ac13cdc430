module pair (a0,
    a1,
    y0,
    y1,
    VPWR,
    VGND);
 input a0;
 input a1;
 output y0;
 output y1;
 inout VPWR;
 inout VGND;

 wire n0;

 TAP TAP_0 ();
 INV_1 u_0 (.A(a0),
    .Y(n0));
 INV_1 u_1 (.A(n0),
    .Y(y0));
 INV_1 u_2 (.A(a1),
    .Y(y1));
 FILL_1 FILLER_0 ();
endmodule
