module opl_chains (CLK,
    D_INV,
    Q_INV,
    RESET_B,
    VDD,
    VSS);
 input CLK;
 input D_INV;
 output Q_INV;
 input RESET_B;
 inout VDD;
 inout VSS;

 wire CLK1;
 wire CLK2;
 wire CLK3;
 wire CLK4;
 wire CLK5;
 wire CLK6;
 wire CLK_N;
 wire inv_n0;
 wire inv_n1;
 wire inv_n2;
 wire inv_n3;
 wire inv_n4;
 wire inv_n5;
 wire inv_n6;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_2 ();
 sg13g2_inv_2 clock_inv (.Y(CLK_N),
    .A(CLK));
 sg13g2_dfrbp_1 inv_capture (.RESET_B(RESET_B),
    .D(inv_n6),
    .Q(Q_INV),
    .CLK(CLK_N));
 sg13g2_dfrbp_1 inv_launch (.RESET_B(RESET_B),
    .D(D_INV),
    .Q(inv_n0),
    .CLK(CLK_N));
 sg13g2_fill_2 FILLER_1_0 ();
 opl_inv_1 inv_s1 (.Y(inv_n1),
    .A(inv_n0),
    .CLK(CLK1));
 opl_inv_1 inv_s2 (.Y(inv_n2),
    .A(inv_n1),
    .CLK(CLK2));
 opl_inv_1 inv_s3 (.Y(inv_n3),
    .A(inv_n2),
    .CLK(CLK3));
 opl_inv_1 inv_s4 (.Y(inv_n4),
    .A(inv_n3),
    .CLK(CLK4));
 opl_inv_1 inv_s5 (.Y(inv_n5),
    .A(inv_n4),
    .CLK(CLK5));
 opl_inv_1 inv_s6 (.Y(inv_n6),
    .A(inv_n5),
    .CLK(CLK6));
 sg13g2_fill_1 FILLER_1_2 ();
 opl_phasegen phasegen (.CLK1(CLK1),
    .CLK2(CLK2),
    .CLK3(CLK3),
    .CLK4(CLK4),
    .CLK5(CLK5),
    .CLK6(CLK6),
    .CLK(CLK));
endmodule
