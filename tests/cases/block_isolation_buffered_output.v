// A buffer that a resizer put between a sleeping S1 output and its
// isolation cell. The buffer is powered and reads Y while Y is undefined.
module buffered_output (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output q;
  wire y;
  wire y_buffered;
  wire isolated;

  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y));
  sky130_fd_sc_hd__buf_2 rebuffer_1 (.A(y), .X(y_buffered));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate (.A(y_buffered), .SLEEP(sleep), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
