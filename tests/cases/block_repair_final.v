// The block of block_repair_given.v as a flow writes it after repair, with
// power pins: a buffer on fan before second and third, one on spread
// before second and capture_spread, and one at the input port a.
module repair (clk,
    sleep,
    a,
    b,
    q);
 input clk;
 input sleep;
 input a;
 input b;
 output [3:0] q;

 wire fan;
 wire tie;
 wire spread;
 wire first_y;
 wire second_y;
 wire third_y;
 wire isolated_first;
 wire isolated_second;
 wire net1;
 wire net2;
 wire net3;
 wire VDD;
 wire VSS;

 sky130_fd_sc_hd__buf_1 input1 (.A(a),
    .X(net3),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 fan_flop (.CLK(clk),
    .D(net3),
    .Q(fan),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 pg_sleeptie_1 hold (.LO(tie),
    .VGND(VSS),
    .VPWR(VDD));
 pg_nand2_1_s1 spread_gate (.A(net3),
    .B(b),
    .SLEEP(tie),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(spread));
 sky130_fd_sc_hd__buf_2 rebuffer_1 (.A(fan),
    .X(net1),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__buf_2 rebuffer_2 (.A(spread),
    .X(net2),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 pg_nand2_1_s1 first (.A(fan),
    .B(spread),
    .SLEEP(sleep),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(first_y));
 pg_nand2_1_s2 second (.A(net1),
    .B(net2),
    .SLEEP(sleep),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(second_y));
 pg_nor2_1_s0 third (.A(net1),
    .B(b),
    .SLEEP(sleep),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(third_y));
 sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate_first (.A(first_y),
    .SLEEP(sleep),
    .X(isolated_first),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate_second (.A(second_y),
    .SLEEP(sleep),
    .X(isolated_second),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 capture_first (.CLK(clk),
    .D(isolated_first),
    .Q(q[0]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 capture_second (.CLK(clk),
    .D(isolated_second),
    .Q(q[1]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 capture_third (.CLK(clk),
    .D(third_y),
    .Q(q[2]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfxtp_1 capture_spread (.CLK(clk),
    .D(net2),
    .Q(q[3]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
