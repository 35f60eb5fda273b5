// three cells of the kit's library, written the way the flow writes its final netlist
module small (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire \count[0] ;
 wire _1_;

 sg13g2_nand2_1 _5_ (.B(b),
    .A(a),
    .Y(_1_));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(b),
    .D(_1_,
    .Q(\count[0] ),
    .CLK(a));
 sg13g2_inv_1 clkload0 (.A(\count[0] ));
 sg13g2_tiehi \count[0]$_DFF_PN0__1  (.L_HI(y));
endmodule
