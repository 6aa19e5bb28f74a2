// An isolation cell whose SLEEP comes from another sleep port.
module other_domain (clk, sleep, other_sleep, a, b, q);
  input clk;
  input sleep;
  input other_sleep;
  input a;
  input b;
  output q;
  wire y;
  wire isolated;

  pg_nand2_1_s2 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 isolate (.A(y), .SLEEP(other_sleep), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
