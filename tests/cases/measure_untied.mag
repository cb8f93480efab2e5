magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 400 200
<< metal1 >>
rect 0 400 400 500
<< end >>
