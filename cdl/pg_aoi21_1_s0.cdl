* pg_aoi21_1 in configuration S0: both headers bypassed, VVDD is VPWR.
* Written directly from the plan, not derived from the layout.
* The header drains D1 and D2 carry no contact and are open nets.
.subckt pg_aoi21_1_s0 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
XMP1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 Y B1 n1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMH1 D1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
XMH2 D2 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
.ends pg_aoi21_1_s0
