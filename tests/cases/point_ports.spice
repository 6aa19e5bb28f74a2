* pg_nand2_1_s1 with A and B swapped in the port order
.subckt pg_nand2_1_s1 B A SLEEP VGND VNB VPB VPWR Y
.ends pg_nand2_1_s1
