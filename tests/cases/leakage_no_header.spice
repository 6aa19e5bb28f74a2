* pg_nand2_1_s1 with its header's gate on VGND, so no header is deployed
.subckt pg_nand2_1_s1 A B SLEEP VGND VNB VPB VPWR Y
X0 VPWR VGND vvdd VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1333 pd=1.17 as=0.258 ps=2.32 w=0.86 l=0.15
X1 vvdd A Y VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.155 ps=1.31 w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.195 ps=1.9 w=0.65 l=0.15
.ends pg_nand2_1_s1
