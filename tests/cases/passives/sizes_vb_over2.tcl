# deliberate test bug: the vb bar is 2 % longer than vb_rl
set shelf::library {
    rppd_array_rif    {rppd_array name rppd_array_rif count 4 w 0.5 l 39.11 dummies 1}
    rppd_array_vb     {rppd_array name rppd_array_vb count 1 w 0.5 l 12.75 dummies 1}
}
