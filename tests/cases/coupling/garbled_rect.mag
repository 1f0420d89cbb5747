magic
tech ihp-sg13g2
timestamp 1700000000
<< metal5 >>
rect 0 0 2000 2000
rect 0 0 2000
<< end >>
