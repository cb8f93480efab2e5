magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 2100 2400
rect 2240 100 2320 2300
rect 4000 0 4100 1000
rect 4150 0 4190 1000
<< end >>
