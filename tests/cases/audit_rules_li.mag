magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 100
rect 74 0 108 100
<< end >>
