# the corners of the specification: name, model section, supply in V, temperature in C
namespace eval corners {
    variable table {
        tt      mos_tt 1.2  27
        ss_cold mos_ss 1.08 -40
        ss_hot  mos_ss 1.08 125
        ff_cold mos_ff 1.32 -40
        ff_hot  mos_ff 1.32 125
        sf      mos_sf 1.2  27
        fs      mos_fs 1.2  27
    }

    # resistor section of each corner, as the locked corner list gives res
    variable resistors {
        tt res_typ ss_cold res_wcs ss_hot res_wcs ff_cold res_bcs ff_hot res_bcs
        sf res_typ fs res_typ
    }
}

# the kit's .spiceinit loads the OSDI models through $PDK, so a PDK left set
# for another kit in the shell would load no transistor model at all
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}

proc corners::settings {name} {
    variable table
    variable resistors
    foreach {corner section vdd temp} $table {
        if {$corner eq $name} {
            return [dict create section $section vdd $vdd temp $temp res [dict get $resistors $corner]]
        }
    }
    error "unknown corner $name"
}

# model sections and temperature of a corner, the lines after a deck's title
proc corners::header {name} {
    set settings [corners::settings $name]
    list ".lib cornerMOSlv.lib [dict get $settings section]" \
        ".lib cornerRES.lib [dict get $settings res]" \
        ".temp [dict get $settings temp]"
}
