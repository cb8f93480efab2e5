magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 1000
rect 160 200 200 800
rect -120 200 -80 800
rect -90 860 -50 1020
rect 1000 0 1040 1000
rect 1076 0 1116 1000
<< end >>
