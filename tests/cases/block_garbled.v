// A comma missing between two pins.
module garbled (sleep, a, b, y);
  input sleep;
  input a;
  input b;
  output y;

  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(sleep) .Y(y));
endmodule
