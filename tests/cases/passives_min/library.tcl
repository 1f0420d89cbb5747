# deliberate test bugs: cells whose netlists in this folder are planted at
# known distances from their formulas, around the +15 to +25 % window that
# cmim_array_min is held in, or have no netlist
# every cell is one 10 um unit (150 fF from the formula)
set shelf::library {
    cmim_over14_99 {cmim_array name cmim_over14_99 unit 10 units 1 groups 1 rows 1}
    cmim_over15_01 {cmim_array name cmim_over15_01 unit 10 units 1 groups 1 rows 1}
    cmim_over24_99 {cmim_array name cmim_over24_99 unit 10 units 1 groups 1 rows 1}
    cmim_over25_01 {cmim_array name cmim_over25_01 unit 10 units 1 groups 1 rows 1}
    cmim_double    {cmim_array name cmim_double unit 10 units 1 groups 1 rows 1}
    cmim_missing   {cmim_array name cmim_missing unit 10 units 1 groups 1 rows 1}
}
