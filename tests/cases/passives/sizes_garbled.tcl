# deliberate test bug: rif is no number
namespace eval sizes {
    variable cc 242
    variable rb 11570
    variable cdc 5000
    variable rif 2O000
    variable cvb 1000
    variable vb_rw 0.5
    variable vb_rl 200
}
