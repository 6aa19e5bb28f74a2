// A pg cell whose name carries no configuration.
module no_configuration (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output y;

  pg_nand2_1 gate (.A(a), .B(b), .SLEEP(sleep), .Y(y));
endmodule
