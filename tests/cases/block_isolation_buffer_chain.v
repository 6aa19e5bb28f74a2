// SLEEP reaches the gate through buf, clkbuf and dlygate cells and the
// isolation cell through another buffer of the same port.
module buffer_chain (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output q;
  wire [2:0] chain;
  wire side;
  wire y;
  wire isolated;

  sky130_fd_sc_hd__buf_1 chain_0 (.A(sleep), .X(chain[0]));
  sky130_fd_sc_hd__clkbuf_4 chain_1 (.A(chain[0]), .X(chain[1]));
  sky130_fd_sc_hd__dlygate4sd3_1 chain_2 (.A(chain[1]), .X(chain[2]));
  sky130_fd_sc_hd__buf_8 side_0 (.A(sleep), .X(side));
  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(chain[2]), .Y(y));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate (.A(y), .SLEEP(side), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
