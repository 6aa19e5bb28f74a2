* Stand-ins for pg_aoi21_1 in S0, S1 and S2 and for its twin, for the tests
* of the hd comparison deck. Y follows the function through RESISTANCE
* times 1 + WEIGHT, where WEIGHT is a function of A1 and A2, so that the
* side states of B1 differ in delay as a test needs. They draw nothing
* from VPWR.
.subckt hd_comparison_stub A1 A2 B1 VPWR Y
bdrive target 0 v = ((v(a1) > 0.5 * v(vpwr) && v(a2) > 0.5 * v(vpwr)) || v(b1) > 0.5 * v(vpwr)) ? 0 : v(vpwr)
bdrive_y target y i = v(target, y) / (RESISTANCE * (1 + WEIGHT))
.ends

.subckt pg_aoi21_1_s0 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
xstub A1 A2 B1 VPWR Y hd_comparison_stub
.ends

.subckt pg_aoi21_1_s1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
xstub A1 A2 B1 VPWR Y hd_comparison_stub
.ends

.subckt pg_aoi21_1_s2 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y
xstub A1 A2 B1 VPWR Y hd_comparison_stub
.ends

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
xstub A1 A2 B1 VPWR Y hd_comparison_stub
.ends

.param vdd = SUPPLY
.end
