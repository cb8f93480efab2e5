magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -600 0 -400 200
rect 1400 0 1600 200
<< psubdiff >>
rect -30 70 30 130
<< psubdiffcont >>
rect -16 84 16 116
<< end >>
