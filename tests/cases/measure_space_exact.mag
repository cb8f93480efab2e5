magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 60 1000
rect 110 0 150 1000
<< end >>
