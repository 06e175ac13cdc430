// Four inverter chains, each tapped at its end and in its middle, beside a master and slave pair of
// DLRTP_DICE latches that samples d as clk rises. The master is transparent while clk is low, through an
// INV_1 on its GATE, and the slave while clk is high. reset_b low clears both.
module inverter_chains (
    input  wire a0,
    input  wire a1,
    input  wire a2,
    input  wire a3,
    input  wire clk,
    input  wire d,
    input  wire reset_b,
    output wire y0,
    output wire y1,
    output wire y2,
    output wire y3,
    output wire y4,
    output wire y5,
    output wire y6,
    output wire y7,
    output wire q
);

  // chain 0
  wire c0_1, c0_2, c0_3, c0_4, c0_5, c0_6;
  INV_1 u_c0_1 (.A(a0), .Y(c0_1));
  INV_1 u_c0_2 (.A(c0_1), .Y(c0_2));
  INV_1 u_c0_3 (.A(c0_2), .Y(c0_3));
  INV_1 u_c0_4 (.A(c0_3), .Y(c0_4));
  INV_1 u_c0_5 (.A(c0_4), .Y(c0_5));
  INV_1 u_c0_6 (.A(c0_5), .Y(c0_6));

  // chain 1
  wire c1_1, c1_2, c1_3, c1_4, c1_5, c1_6;
  INV_1 u_c1_1 (.A(a1), .Y(c1_1));
  INV_1 u_c1_2 (.A(c1_1), .Y(c1_2));
  INV_1 u_c1_3 (.A(c1_2), .Y(c1_3));
  INV_1 u_c1_4 (.A(c1_3), .Y(c1_4));
  INV_1 u_c1_5 (.A(c1_4), .Y(c1_5));
  INV_1 u_c1_6 (.A(c1_5), .Y(c1_6));

  // chain 2
  wire c2_1, c2_2, c2_3, c2_4, c2_5, c2_6;
  INV_1 u_c2_1 (.A(a2), .Y(c2_1));
  INV_1 u_c2_2 (.A(c2_1), .Y(c2_2));
  INV_1 u_c2_3 (.A(c2_2), .Y(c2_3));
  INV_1 u_c2_4 (.A(c2_3), .Y(c2_4));
  INV_1 u_c2_5 (.A(c2_4), .Y(c2_5));
  INV_1 u_c2_6 (.A(c2_5), .Y(c2_6));

  // chain 3
  wire c3_1, c3_2, c3_3, c3_4, c3_5, c3_6;
  INV_1 u_c3_1 (.A(a3), .Y(c3_1));
  INV_1 u_c3_2 (.A(c3_1), .Y(c3_2));
  INV_1 u_c3_3 (.A(c3_2), .Y(c3_3));
  INV_1 u_c3_4 (.A(c3_3), .Y(c3_4));
  INV_1 u_c3_5 (.A(c3_4), .Y(c3_5));
  INV_1 u_c3_6 (.A(c3_5), .Y(c3_6));

  // outputs: each chain's end, and the middle of the next chain
  INV_1 u_y0 (.A(c0_6), .Y(y0));
  INV_1 u_y1 (.A(c1_3), .Y(y1));
  INV_1 u_y2 (.A(c1_6), .Y(y2));
  INV_1 u_y3 (.A(c2_3), .Y(y3));
  INV_1 u_y4 (.A(c2_6), .Y(y4));
  INV_1 u_y5 (.A(c3_3), .Y(y5));
  INV_1 u_y6 (.A(c3_6), .Y(y6));
  INV_1 u_y7 (.A(c0_3), .Y(y7));

  // master and slave latches
  wire clk_b, master_q;
  INV_1 u_clk_b (.A(clk), .Y(clk_b));
  DLRTP_DICE u_master (.D(d), .GATE(clk_b), .RESET_B(reset_b), .Q(master_q));
  DLRTP_DICE u_slave (.D(master_q), .GATE(clk), .RESET_B(reset_b), .Q(q));
endmodule
