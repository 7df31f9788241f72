magic
tech ihp-sg13g2
timestamp 0
<< pdiff >>
rect -20 -10 20 10
<< end >>
