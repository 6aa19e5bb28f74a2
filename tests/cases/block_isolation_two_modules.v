// A hierarchical netlist.
module lane (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output y;

  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y));
endmodule

module two_modules (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output y;

  lane lane_0 (.sleep(sleep), .a(a), .b(b), .y(y));
endmodule
