magic
tech ihp-sg13g2
magscale 1 2
<< nmos >>
rect 0 0 26 30
<< nsubdiff >>
rect -100 -100 200 -86
rect -100 -86 -86 O
<< end >>
