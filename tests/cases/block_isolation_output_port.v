// A flow's netlist: escaped names, power pins, and an S1 output that an
// assign joins to an output port.
module output_port (sleep,
    a,
    b,
    y);
 input sleep;
 input a;
 input b;
 output y;

 wire \u_core/gate_y ;
 wire VDD;
 wire VSS;

 pg_nand2_1_s1 \u_core/gate  (.A(a),
    .B(b),
    .SLEEP(sleep),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(\u_core/gate_y ));
 assign y = \u_core/gate_y ;
endmodule
