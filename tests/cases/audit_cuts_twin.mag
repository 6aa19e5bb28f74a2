# One mcon between li1 and met1, audited as a twin
magic
tech sky130A
timestamp 1700000000
<< checkpaint >>
rect -636 -636 653 653
<< viali >>
rect 0 0 17 17
<< metal1 >>
rect -6 17 23 23
rect -6 0 0 17
rect 17 0 23 17
rect -6 -6 23 0
<< end >>
