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

 TAP TAP_0 (.VGND(VGND),
    .VPWR(VPWR));
 INV_1 u_0 (.A(a0),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(n0));
 INV_1 u_1 (.A(n0),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(y1));
 INV_1 u_2 (.A(a1),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(y0));
 FILL_1 FILLER_0 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
endmodule
