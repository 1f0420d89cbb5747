# deliberate test bug: the drop bar is 1.1 % longer than vb_r2, the feed bar 0.88 % longer than vb_rl
set shelf::library {
    rppd_array_vb     {rppd_array name rppd_array_vb count 1 w 0.5 l 12.61 dummies 1}
    rppd_array_vbdrop {rppd_array name rppd_array_vbdrop count 1 w 0.5 l 60.66 dummies 1}
}
