* pg_oai21_1 in configuration S1: VVDD switched through header 1.
* Written directly from the plan, not derived from the layout.
* The drain D2 of header 2 carries no contact and is an open net.
.subckt pg_oai21_1_s1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
XMP1 n1 A1 VVDD VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 Y A2 n1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 Y B1 VVDD VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
XMN1 n2 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMH1 VVDD SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
XMH2 D2 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
.ends pg_oai21_1_s1
