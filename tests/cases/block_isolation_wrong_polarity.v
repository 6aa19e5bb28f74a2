// Isolation of the wrong polarity both ways: an active-low gate into
// inputiso0p on the plain net, an active-high gate into inputiso0n on the
// plain net.
module wrong_polarity (clk, sleep, a, b, q);
  input clk;
  input sleep;
  input a;
  input b;
  output [1:0] q;
  wire sleep_n;
  wire low_y;
  wire high_y;
  wire [1:0] isolated;

  sky130_fd_sc_hd__clkinv_1 invert (.A(sleep), .Y(sleep_n));
  pg_nand2_1_s1 low (.A(a), .B(b), .SLEEP(sleep_n), .Y(low_y));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate_low (.A(low_y), .SLEEP(sleep), .X(isolated[0]));
  pg_nand2_1_s2 high (.A(a), .B(b), .SLEEP(sleep), .Y(high_y));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 isolate_high (.A(high_y), .SLEEP_B(sleep), .X(isolated[1]));
  sky130_fd_sc_hd__dfxtp_1 capture_0 (.CLK(clk), .D(isolated[0]), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 capture_1 (.CLK(clk), .D(isolated[1]), .Q(q[1]));
endmodule
