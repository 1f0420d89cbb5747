# every cell that make builds, with the generator call that draws it
# the _rb, _rif, _vb, _vbdrop, _cc and _dc cells carry the block's sizes from
# mixer/sizes.tcl, turned into bar lengths and unit sides with the kit's
# formulas (tests passives-real-sizes and benches/passives/check.tcl check them);
# switch_quad_vb is the vb decoupling, a long-gate quad whose drains, sources
# and body the block ties to vss (test sizing-cvb-cell)
# inverter_chain_lo is one chain of the lo path in mixer/sizes.tcl (test
# chain-lo-sizes)
# pulse_gate takes the lo path's widths from mixer/sizes.tcl as its defaults
# (test pulse-gate-defaults)
set shelf::library {
    switch_quad     {switch_quad name switch_quad}
    switch_quad_w20 {switch_quad name switch_quad_w20 w 10 nf 8}
    switch_quad_min {switch_quad name switch_quad_min w 0.3 nf 1 dummies 1 track 0.3}
    switch_quad_vb  {switch_quad name switch_quad_vb w 1.26 l 4 nf 1 dummies 1 track 0.3}
    rppd_array      {rppd_array name rppd_array}
    rppd_array_rb   {rppd_array name rppd_array_rb count 4 w 0.5 l 45.25 dummies 1}
    rppd_array_rif  {rppd_array name rppd_array_rif count 4 w 0.5 l 39.11 dummies 1}
    rppd_array_vb   {rppd_array name rppd_array_vb count 1 w 0.5 l 12.5 dummies 1}
    rppd_array_vbdrop {rppd_array name rppd_array_vbdrop count 1 w 0.5 l 60 dummies 1}
    rppd_array_min  {rppd_array name rppd_array_min count 1 w 0.5 l 0.5 dummies 1}
    cmim_array      {cmim_array name cmim_array}
    cmim_array_cc   {cmim_array name cmim_array_cc unit 4.44 units 4 groups 4 rows 2 track 1 space 2.5}
    cmim_array_dc   {cmim_array name cmim_array_dc unit 15.76 units 4 groups 2 rows 2 track 2}
    cmim_array_min  {cmim_array name cmim_array_min unit 2}
    pulse_gate      {pulse_gate name pulse_gate}
    inverter_chain     {inverter_chain name inverter_chain}
    inverter_chain_lo  {inverter_chain name inverter_chain_lo stages 2 first 1.5 taper 2.99 ratio 2 finger 1.0}
    inverter_chain_min {inverter_chain name inverter_chain_min stages 1 first 0.15 ratio 1 finger 0.15}
    guard_ring      {guard_ring name guard_ring}
    guard_ring_quad {guard_ring name guard_ring_quad around switch_quad_w20 space 1 ring 0.5}
    guard_ring_min  {guard_ring name guard_ring_min w 0.56 h 0.56 ring 0.3 pitch 0.34}
    lo_shield       {lo_shield name lo_shield}
    lo_shield_bend  {lo_shield name lo_shield_bend points {0 0 20 0 20 15 40 15} layer Metal3}
    lo_shield_min   {lo_shield name lo_shield_min points {0 0 10 0} width 0.2 spacing 0.21 side 0.2 pitch 0.82}
}
