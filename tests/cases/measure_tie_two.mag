magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 4000 200
<< psubdiff >>
rect -260 70 -200 130
rect 4200 70 4260 130
<< psubdiffcont >>
rect -246 84 -214 116
rect 4214 84 4246 116
<< end >>
