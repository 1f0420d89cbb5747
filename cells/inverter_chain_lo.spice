* one chain of the lo path: two stages, 1.5 um first nmos, taper 2.99, pmos
* twice the nmos, fingers of at most 1 um as sizing/lo.tcl splits them, each
* with an equal share of its device's diffusion

.subckt inverter_chain_lo IN OUT VDD VSS
xn1_1 n1 IN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.1425p ps=2.18u pd=1.13u
xn1_2 n1 IN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.1425p ps=2.18u pd=1.13u
xp1_1 n1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.813u pd=1.813u
xp1_2 n1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.813u pd=1.813u
xp1_3 n1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.813u pd=1.813u

xn2_1 OUT n1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn2_2 OUT n1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn2_3 OUT n1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn2_4 OUT n1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn2_5 OUT n1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xp2_1 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_2 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_3 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_4 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_5 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_6 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_7 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_8 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp2_9 OUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
.ends
