magic
tech ihp-sg13g2
timestamp 1700000000
<< metal5 >>
rect 0 0 2000 2000
use cmim_unit cmim_unit_0
timestamp 1700000000
transform 1 0 5000 0 1 0
box 0 0 1000 1000
<< end >>
