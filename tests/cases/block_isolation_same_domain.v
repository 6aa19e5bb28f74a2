// An S1 into an S1 and an S2 of its own domain, each SLEEP on its own
// buffer of one sleep port; the last output is isolated.
module same_domain (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output q;
  wire [2:0] branch;
  wire first_y;
  wire second_y;
  wire third_y;
  wire isolated;

  sky130_fd_sc_hd__buf_2 branch_0 (.A(sleep), .X(branch[0]));
  sky130_fd_sc_hd__buf_2 branch_1 (.A(sleep), .X(branch[1]));
  sky130_fd_sc_hd__buf_2 branch_2 (.A(sleep), .X(branch[2]));
  pg_nand2_1_s1 first (.A(a), .B(b), .SLEEP(branch[0]), .Y(first_y));
  pg_nand2_1_s1 second (.A(first_y), .B(b), .SLEEP(branch[1]), .Y(second_y));
  pg_nand2_1_s2 third (.A(a), .B(first_y), .SLEEP(sleep), .Y(third_y));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate (.A(second_y), .SLEEP(branch[2]), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
