// An inverter makes the gate's domain active low; inputiso1n, whose
// SLEEP_B sits on the plain sleep net, isolates it.
module active_low (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output q;
  wire sleep_n;
  wire y;
  wire isolated;

  sky130_fd_sc_hd__inv_2 invert (.A(sleep), .Y(sleep_n));
  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(sleep_n), .Y(y));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 isolate (.A(y), .SLEEP_B(sleep), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
