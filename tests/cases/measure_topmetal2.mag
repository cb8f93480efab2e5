magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal7 >>
rect 0 0 1200 12000
rect 2300 0 2700 11000
<< end >>
