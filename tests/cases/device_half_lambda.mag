magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -900 -900 900 900
<< pdiff >>
rect -40 -20 40 20
<< pdiffc >>
rect 20 -10 30 10
rect -30 -10 -20 10
<< metal1 >>
rect 30 -10 35 10
rect -35 -10 -30 10
<< end >>
