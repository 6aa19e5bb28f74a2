# Two mcons between one li1 piece and one met1 piece
magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -636 -636 696 653
<< locali >>
rect 0 0 5 17
rect 22 0 43 17
<< viali >>
rect 5 0 22 17
rect 43 0 60 17
<< metal1 >>
rect -6 17 66 23
rect -6 0 5 17
rect 22 0 43 17
rect 60 0 66 17
rect -6 -6 66 0
<< end >>
