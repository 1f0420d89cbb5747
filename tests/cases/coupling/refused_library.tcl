# deliberate test bug: a cap array whose netlist holds a value that is no number
set shelf::library {
    garbled_value {cmim_array name garbled_value unit 10 units 1 groups 2}
}
