magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< metal5 >>
rect -4000 -8000 4000 0
<< labels >>
rlabel metal5 0 0 100 100 0 PLUS1
port 1 nsew
<< end >>
