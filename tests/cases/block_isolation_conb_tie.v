// An S1 whose SLEEP an hd tie cell holds low, as a trial flow netlist
// without pg_sleeptie_1 has it: only pg_sleeptie_1 keeps a cell awake.
module conb_tie (clk, a, b, q);
  input clk;
  input a;
  input b;
  output q;
  wire tie;
  wire y;

  sky130_fd_sc_hd__conb_1 hold (.LO(tie));
  pg_nand2_1_s1 gate (.A(a), .B(b), .SLEEP(tie), .Y(y));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(y), .Q(q));
endmodule
