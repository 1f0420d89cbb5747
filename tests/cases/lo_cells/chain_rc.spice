* two-stage chain as extraction writes it: one node a terminal, joined by wires
.subckt inverter_chain_lo IN OUT VDD VSS
X0 n1__t0 IN__t0 VSS__t0 VSS sg13_lv_nmos w=0.75u l=0.13u pre_layout=0
X1 n1__t1 IN__t1 VSS__t1 VSS sg13_lv_nmos w=0.75u l=0.13u pre_layout=0
X2 n1__t0 IN__t0 VDD__t0 VDD sg13_lv_pmos w=1.5u
+ l=0.13u pre_layout=0
X3 n1__t1 IN__t1 VDD__t1 VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X4 OUT__t0 n1__t2 VSS__t0 VSS sg13_lv_nmos w=2.25u l=0.13u pre_layout=0
X5 OUT__t1 n1__t3 VSS__t1 VSS sg13_lv_nmos w=2.25u l=0.13u pre_layout=0
X6 OUT__t0 n1__t2 VDD__t0 VDD sg13_lv_pmos w=4.5u l=0.13u pre_layout=0
X7 OUT__t1 n1 VDD__t1 VDD sg13_lv_pmos w=4.5u l=0.13u pre_layout=0
Rw0 IN IN__t0 12.5
Rw1 IN IN__t1 13.5
Rw2 n1__t0 n1 4.1
Rw3 n1 n1__t1 4.2
Rw4 n1 n1__t2 20.4
Rw5 n1__t2 n1__t3 20.3
Rw6 OUT OUT__t0 3.3
Rw7 OUT__t0 OUT__t1 3.1
Rw8 VSS VSS__t0 1.1
Rw9 VSS VSS__t1 1.2
Rw10 VDD VDD__t0 1.3
Rw11 VDD VDD__t1 1.4
Cw0 n1__t0 VSS 1.5e-15
Cw1 n1 OUT__t0 0.25f
Cw2 OUT VSS 2e-15
Cw3 IN__t0 n1__t2 1e-16
.ends inverter_chain_lo
