magic
tech ihp-sg13g2
timestamp 0
<< end >>
