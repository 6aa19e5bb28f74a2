// One S1 whose SLEEP net has no driver and one whose SLEEP net has two.
module sleep_drivers (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output [1:0] y;
  wire floating;
  wire doubled;

  sky130_fd_sc_hd__buf_2 drive_0 (.A(sleep), .X(doubled));
  sky130_fd_sc_hd__buf_2 drive_1 (.A(sleep), .X(doubled));
  pg_nand2_1_s1 unslept (.A(a), .B(b), .SLEEP(floating), .Y(y[0]));
  pg_nand2_1_s1 shorted (.A(a), .B(b), .SLEEP(doubled), .Y(y[1]));
endmodule
