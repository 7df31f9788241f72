magic
tech ihp-sg13g2
<< pdiff >>
rect 0 0 10 10
rect -20 -10 twenty 10
<< end >>
