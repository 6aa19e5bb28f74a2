// Every listed cell, inside a module that the top instantiates twice.
module lane (sleep, a, b, y0, y1, y2);
  input sleep;
  input a;
  input b;
  output y0;
  output y1;
  output y2;
  wire tie;

  pg_sleeptie_1 hold (.LO(tie));
  pg_nand2_1_s0 steady (.A(a), .B(b), .SLEEP(tie), .Y(y0));
  pg_nand2_1_s1 gate_1 (.A(a), .B(b), .SLEEP(sleep), .Y(y1));
  pg_nand2_1_s2 gate_2 (.A(a), .B(b), .SLEEP(sleep), .Y(y2));
endmodule

module hierarchy (sleep, a, b, y);
  input sleep;
  input [1:0] a;
  input [1:0] b;
  output [5:0] y;

  lane lane_0 (.sleep(sleep), .a(a[0]), .b(b[0]), .y0(y[0]), .y1(y[1]), .y2(y[2]));
  lane lane_1 (.sleep(sleep), .a(a[1]), .b(b[1]), .y0(y[3]), .y1(y[4]), .y2(y[5]));
endmodule
