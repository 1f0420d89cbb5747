# deliberate test bug: the vb bar is 1.12 % longer than vb_rl, the rif bars are 0.9 % over rif
set shelf::library {
    rppd_array_rif    {rppd_array name rppd_array_rif count 4 w 0.5 l 39.46 dummies 1}
    rppd_array_vb     {rppd_array name rppd_array_vb count 1 w 0.5 l 12.64 dummies 1}
}
