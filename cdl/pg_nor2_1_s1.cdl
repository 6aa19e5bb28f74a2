* pg_nor2_1 in configuration S1: VVDD switched through header 1.
* Written directly from the plan, not derived from the layout.
* The drain D2 of header 2 carries no contact and is an open net.
.subckt pg_nor2_1_s1 A B SLEEP VGND VNB VPB VPWR Y
XMP1 n1 A VVDD VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 Y B n1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMH1 VVDD SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
XMH2 D2 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
.ends pg_nor2_1_s1
