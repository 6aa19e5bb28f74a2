// Every listed cell and two pg_nor2_1_s1, which is not listed.
module unlisted (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output [4:0] y;
  wire tie;

  pg_sleeptie_1 hold (.LO(tie));
  pg_nand2_1_s0 steady (.A(a), .B(b), .SLEEP(tie), .Y(y[0]));
  pg_nand2_1_s1 gate_1 (.A(a), .B(b), .SLEEP(sleep), .Y(y[1]));
  pg_nand2_1_s2 gate_2 (.A(a), .B(b), .SLEEP(sleep), .Y(y[2]));
  pg_nor2_1_s1 extra_0 (.A(a), .B(b), .SLEEP(sleep), .Y(y[3]));
  pg_nor2_1_s1 extra_1 (.A(b), .B(a), .SLEEP(sleep), .Y(y[4]));
endmodule
