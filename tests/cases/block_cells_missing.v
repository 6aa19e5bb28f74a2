// Every listed cell but pg_nand2_1_s2.
module missing (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output [1:0] y;
  wire tie;

  pg_sleeptie_1 hold (.LO(tie));
  pg_nand2_1_s0 steady (.A(a), .B(b), .SLEEP(tie), .Y(y[0]));
  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y[1]));
endmodule
