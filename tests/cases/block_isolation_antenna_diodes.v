// Antenna diodes, as antenna repair joins them, on the sleep net and on the
// sleeping net between two gates of one domain.
module antenna_diodes (clk, sleep, a, b, c, q);
  input clk;
  input sleep;
  input a;
  input b;
  input c;
  output q;
  wire first_y;
  wire second_y;
  wire isolated;

  pg_aoi21_1_s1 first (.A1(a), .A2(b), .B1(c), .SLEEP(sleep), .Y(first_y));
  sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(first_y));
  pg_aoi21_1_s2 second (.A1(a), .A2(first_y), .B1(c), .SLEEP(sleep), .Y(second_y));
  sky130_fd_sc_hd__diode_2 ANTENNA_2 (.DIODE(sleep));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate (.A(second_y), .SLEEP(sleep), .X(isolated));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(isolated), .Q(q));
endmodule
