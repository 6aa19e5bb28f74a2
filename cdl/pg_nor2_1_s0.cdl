* pg_nor2_1 in configuration S0: both headers bypassed, VVDD is VPWR.
* Written directly from the plan, not derived from the layout.
* The header drains D1 and D2 carry no contact and are open nets.
.subckt pg_nor2_1_s0 A B SLEEP VGND VNB VPB VPWR Y
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 Y B n1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMH1 D1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
XMH2 D2 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
.ends pg_nor2_1_s0
