// Every allowed path in the style of a flow's netlist (escaped names, power
// pins, assigns): an S1 into an S2 of its domain and then isolation, an S0
// on the sleep net into a flip-flop, an S1 held awake into a flip-flop, and
// an active-low S2 isolated by inputiso1n.
module clean (clk,
    sleep,
    a,
    b,
    q);
 input clk;
 input sleep;
 input a;
 input b;
 output [3:0] q;

 wire \sleep_tree/trunk ;
 wire \sleep_tree/branch[0] ;
 wire \sleep_tree/branch[1] ;
 wire sleep_n;
 wire tie;
 wire first_y;
 wire second_y;
 wire steady_y;
 wire awake_y;
 wire low_y;
 wire isolated_second;
 wire isolated_low;
 wire \capture_awake/q ;
 wire VDD;
 wire VSS;

 sky130_fd_sc_hd__buf_4 \sleep_tree/root  (.A(sleep),
    .X(\sleep_tree/trunk ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__buf_2 \sleep_tree/branch_0  (.A(\sleep_tree/trunk ),
    .X(\sleep_tree/branch[0] ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__clkbuf_2 \sleep_tree/branch_1  (.A(\sleep_tree/trunk ),
    .X(\sleep_tree/branch[1] ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 pg_nand2_1_s1 first (.A(a),
    .B(b),
    .SLEEP(\sleep_tree/branch[0] ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(first_y));
 pg_nand2_1_s2 second (.A(first_y),
    .B(b),
    .SLEEP(\sleep_tree/branch[1] ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(second_y));
 sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate_second (.A(second_y),
    .SLEEP(\sleep_tree/branch[0] ),
    .X(isolated_second),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 capture_second (.CLK(clk),
    .D(isolated_second),
    .Q(q[0]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 pg_nand2_1_s0 steady (.A(a),
    .B(b),
    .SLEEP(\sleep_tree/trunk ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(steady_y));
 sky130_fd_sc_hd__dfxtp_1 capture_steady (.CLK(clk),
    .D(steady_y),
    .Q(q[1]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 pg_sleeptie_1 hold (.LO(tie),
    .VGND(VSS),
    .VPWR(VDD));
 pg_nand2_1_s1 awake (.A(a),
    .B(b),
    .SLEEP(tie),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(awake_y));
 sky130_fd_sc_hd__dfxtp_1 \capture_awake  (.CLK(clk),
    .D(awake_y),
    .Q(\capture_awake/q ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 invert (.A(sleep),
    .Y(sleep_n),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 pg_nand2_1_s2 low (.A(a),
    .B(b),
    .SLEEP(sleep_n),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(low_y));
 sky130_fd_sc_hd__lpflow_inputiso1n_1 isolate_low (.A(low_y),
    .SLEEP_B(\sleep_tree/branch[1] ),
    .X(isolated_low),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 capture_low (.CLK(clk),
    .D(isolated_low),
    .Q(q[3]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 assign q[2] = \capture_awake/q ;
endmodule
