// One S1 output into an S0 cell on its own sleep net, a pg cell held awake
// and an S1 of another sleep port.
module powered_pg_loads (sleep, other_sleep, a, b, y);
  input sleep;
  input other_sleep;
  input a;
  input b;
  output [1:0] y;
  wire tie;
  wire driver_y;

  pg_sleeptie_1 hold (.LO(tie));
  pg_nand2_1_s1 driver (.A(a), .B(b), .SLEEP(sleep), .Y(driver_y));
  pg_nand2_1_s0 steady (.A(driver_y), .B(b), .SLEEP(sleep), .Y(y[0]));
  pg_nand2_1_s2 awake (.A(a), .B(driver_y), .SLEEP(tie), .Y(y[1]));
  pg_nand2_1_s1 other (.A(driver_y), .B(b), .SLEEP(other_sleep), .Y());
endmodule
