* pg_sleeptie_1: LO held at VGND by MN, whose gate HOLD is held at VPWR by
* MP, whose gate is LO, so that no gate is tied to a rail.
* Written directly from the plan, not derived from the layout.
* The cell's taps join the wells to VPWR and VGND, so it has no well pins.
.subckt pg_sleeptie_1 VGND VPWR LO
XMP HOLD LO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
XMN LO HOLD VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends pg_sleeptie_1
