// Three pg gates and an hd inverter for the placement check's databases.
module block_rows (a, b, sleep, y);
  input a;
  input b;
  input sleep;
  output y;
  wire low_y;
  wire high_y;
  wire last_y;

  pg_nand2_1_s1 low (.A(a), .B(b), .SLEEP(sleep), .Y(low_y));
  pg_nand2_1_s2 high (.A(low_y), .B(b), .SLEEP(sleep), .Y(high_y));
  pg_nand2_1_s0 last (.A(high_y), .B(a), .SLEEP(sleep), .Y(last_y));
  sky130_fd_sc_hd__inv_1 out (.A(last_y), .Y(y));
endmodule
