magic
tech ihp-sg13g2
timestamp 1700000000
<< metal5 >>
rect 0 0 2000 1999
<< labels >>
rlabel metal5 0 0 100 100 0 PLUS1
port 1 nsew
<< end >>
