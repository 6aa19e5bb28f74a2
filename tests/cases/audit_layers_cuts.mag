# Licons on diffusion, poly and tap, a row of mcons and a block of via1s
magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -980 1540 1780 1560
rect -1260 -1260 1780 1540
<< ndiff >>
rect 0 67 240 100
rect 0 33 20 67
rect 220 33 240 67
rect 0 0 240 33
<< ndiffc >>
rect 20 33 220 67
<< psubdiff >>
rect 300 67 520 100
rect 300 33 320 67
rect 500 33 520 67
rect 300 0 520 33
<< psubdiffcont >>
rect 320 33 500 67
<< poly >>
rect 0 247 140 280
rect 0 213 20 247
rect 122 213 140 247
rect 0 180 140 213
<< polycont >>
rect 20 213 122 247
<< locali >>
rect 0 247 520 280
rect 0 213 20 247
rect 122 213 520 247
rect 0 154 520 213
rect 0 120 20 154
rect 220 120 520 154
rect 0 67 520 120
rect 0 33 20 67
rect 220 33 320 67
rect 500 33 520 67
rect 0 0 520 33
<< viali >>
rect 20 120 220 154
<< metal1 >>
rect 0 154 300 280
rect 0 120 20 154
rect 220 120 300 154
rect 500 120 520 280
rect 0 0 520 120
<< via1 >>
rect 300 120 500 280
<< metal2 >>
rect 280 280 520 300
rect 280 120 300 280
rect 500 120 520 280
rect 280 100 520 120
<< end >>
