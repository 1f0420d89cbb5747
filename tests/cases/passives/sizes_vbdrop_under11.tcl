# deliberate test bug: the drop bar is 1.1 % shorter than vb_r2
set shelf::library {
    rppd_array_vb     {rppd_array name rppd_array_vb count 1 w 0.5 l 12.5 dummies 1}
    rppd_array_vbdrop {rppd_array name rppd_array_vbdrop count 1 w 0.5 l 59.34 dummies 1}
}
