# deliberate test bugs: cells whose netlists in this folder are planted at
# known distances from their formulas, or cannot run
# every rppd cell is one bar of 0.5 um by 10 um (5340 ohm from the formula)
# and every cmim cell one 10 um unit (150 fF from the formula)
set shelf::library {
    switch_quad    {switch_quad name switch_quad}
    rppd_double    {rppd_array name rppd_double count 1 w 0.5 l 10}
    rppd_over9     {rppd_array name rppd_over9 count 1 w 0.5 l 10}
    rppd_over11    {rppd_array name rppd_over11 count 1 w 0.5 l 10}
    rppd_missing   {rppd_array name rppd_missing count 1 w 0.5 l 10}
    rppd_no_r1b    {rppd_array name rppd_no_r1b count 1 w 0.5 l 10}
    rppd_broken    {rppd_array name rppd_broken count 1 w 0.5 l 10}
    rppd_garbled   {rppd_array name rppd_garbled count 1 w 0.5 l 10.0x}
    cmim_half      {cmim_array name cmim_half unit 10 units 1 groups 1 rows 1}
    cmim_under9    {cmim_array name cmim_under9 unit 10 units 1 groups 1 rows 1}
    cmim_under11   {cmim_array name cmim_under11 unit 10 units 1 groups 1 rows 1}
}
