// A final netlist in which the resizer put rebuffer3 on the sleeping net
// between two gates of one domain, where block/demo.v's chain has none.
module inserted_buffer (clk, sleep, a, b, c, q);
  input clk;
  input sleep;
  input a;
  input b;
  input c;
  output q;
  wire first_y;
  wire net3;
  wire second_y;
  wire isolated;

  pg_aoi21_1_s1 first (.A1(a), .A2(b), .B1(c), .SLEEP(sleep), .Y(first_y));
  sky130_fd_sc_hd__buf_1 rebuffer3 (.A(first_y), .X(net3));
  pg_aoi21_1_s2 second (.A1(a), .A2(net3), .B1(c), .SLEEP(sleep), .Y(second_y));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate (.A(second_y), .SLEEP(sleep), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
