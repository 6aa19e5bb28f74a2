// A small block as it goes into the flow. fan_flop drives three pg inputs,
// and spread_gate, held awake by hold, drives two pg inputs and a flip-flop.
module repair (clk, sleep, a, b, q);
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

  sky130_fd_sc_hd__dfxtp_1 fan_flop (.CLK(clk), .D(a), .Q(fan));
  pg_sleeptie_1 hold (.LO(tie));
  pg_nand2_1_s1 spread_gate (.A(a), .B(b), .SLEEP(tie), .Y(spread));
  pg_nand2_1_s1 first (.A(fan), .B(spread), .SLEEP(sleep), .Y(first_y));
  pg_nand2_1_s2 second (.A(fan), .B(spread), .SLEEP(sleep), .Y(second_y));
  pg_nor2_1_s0 third (.A(fan), .B(b), .SLEEP(sleep), .Y(third_y));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate_first (.A(first_y), .SLEEP(sleep), .X(isolated_first));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate_second (.A(second_y), .SLEEP(sleep), .X(isolated_second));
  sky130_fd_sc_hd__dfxtp_1 capture_first (.CLK(clk), .D(isolated_first), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 capture_second (.CLK(clk), .D(isolated_second), .Q(q[1]));
  sky130_fd_sc_hd__dfxtp_1 capture_third (.CLK(clk), .D(third_y), .Q(q[2]));
  sky130_fd_sc_hd__dfxtp_1 capture_spread (.CLK(clk), .D(spread), .Q(q[3]));
endmodule
