# An nfet with one licon on each side, its li1 joined over the gate
magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -1200 1390 1350 1416
rect -1260 1342 1410 1390
rect -1263 -1212 1413 1342
rect -1260 -1260 1410 -1212
rect -1200 -1286 1350 -1260
<< nmos >>
rect 60 0 90 130
<< ndiff >>
rect 0 82 60 130
rect 0 48 13 82
rect 47 48 60 82
rect 0 0 60 48
rect 90 82 150 130
rect 90 48 103 82
rect 137 48 150 82
rect 90 0 150 48
<< ndiffc >>
rect 13 48 47 82
rect 103 48 137 82
<< poly >>
rect 60 130 90 156
rect 60 -26 90 0
<< locali >>
rect -3 48 13 82
rect 47 48 103 82
rect 137 48 153 82
<< labels >>
rlabel locali 60 48 90 82 0 Y
<< end >>
