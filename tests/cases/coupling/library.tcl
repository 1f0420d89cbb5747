# deliberate test bugs: cells whose netlists and layouts in this folder are
# planted at known distances from the coupling and area limits
# cmim_array_cc takes the sizes of the real cell, so that its coupling limit
# and its sized capacitance apply; the area cells hold units of 10 um, 150 fF
# a unit from the formula
set shelf::library {
    cmim_array_cc {cmim_array name cmim_array_cc unit 4.44 units 4 groups 4}
    area_over     {cmim_array name area_over unit 10 units 2 groups 1}
    area_under    {cmim_array name area_under unit 10 units 2 groups 1}
    area_small    {cmim_array name area_small unit 10 units 1 groups 1}
}
