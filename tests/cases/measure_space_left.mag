magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 1000
rect 180 200 220 800
rect -100 200 -60 800
rect 150 860 190 1020
rect 1000 0 1040 1000
rect 1076 0 1116 1000
<< end >>
