magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -1600 0 -1400 200
rect 400 0 600 200
<< psubdiff >>
rect -30 70 30 130
<< psubdiffcont >>
rect -16 84 16 116
<< end >>
