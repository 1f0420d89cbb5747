# block sizes that the planted vb bars are held against, fixed so that these
# cases do not follow the sizing
namespace eval sizes {
    variable cc 121.1
    variable rb 23120
    variable cdc 1500
    variable rif 20000
    variable cvb 250
    variable vb_rw 0.5
    variable vb_rl 12.5
    variable vb_r2 60
}
