* tapered inverter chain of three stages, 0.5 um first nmos, taper 3, pmos twice
* the nmos; every finger is an instance of its own, as extraction gives it,
* with an equal share of its device's diffusion as sizing/lo.tcl gives it

.subckt inverter_chain IN OUT VDD VSS
xn1_1 n1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1_1 n1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xn2_1 n2 n1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.1425p ps=2.18u pd=1.13u
xn2_2 n2 n1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.1425p ps=2.18u pd=1.13u
xp2_1 n2 n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.813u pd=1.813u
xp2_2 n2 n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.813u pd=1.813u
xp2_3 n2 n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.813u pd=1.813u

xn3_1 OUT n2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn3_2 OUT n2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn3_3 OUT n2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn3_4 OUT n2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xn3_5 OUT n2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.198p ad=0.198p ps=1.52u pd=1.52u
xp3_1 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_2 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_3 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_4 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_5 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_6 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_7 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_8 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
xp3_9 OUT n2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2067p ad=0.2067p ps=1.524u pd=1.524u
.ends
