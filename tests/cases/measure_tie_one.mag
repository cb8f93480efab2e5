magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 400 200
<< psubdiff >>
rect 2000 70 2060 130
<< psubdiffcont >>
rect 2014 84 2046 116
<< end >>
