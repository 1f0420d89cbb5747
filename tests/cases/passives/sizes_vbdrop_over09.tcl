# deliberate test bug: the drop bar is 0.9 % longer than vb_r2, the feed bar 1.12 % longer than vb_rl
set shelf::library {
    rppd_array_vb     {rppd_array name rppd_array_vb count 1 w 0.5 l 12.64 dummies 1}
    rppd_array_vbdrop {rppd_array name rppd_array_vbdrop count 1 w 0.5 l 60.54 dummies 1}
}
