* pulse gate of the lo path: a nand2 of START and END, then an inverter to OUT
* one instance a drawn finger of 1 um, as extraction gives it; each carries its
* share of the drawn diffusion, 0.34 um at a device's ends and half of the
* 0.38 um between two fingers, because the kit's model would otherwise give
* every single finger two end strips

.subckt pulse_gate START END OUT VDD VSS
* nand2: START on the nmos next to bar, END on the nmos below it
xna_1 bar START stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xna_2 bar START stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xna_3 bar START stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xna_4 bar START stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xna_5 bar START stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xna_6 bar START stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xnb_1 stack END VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xnb_2 stack END VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnb_3 stack END VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnb_4 stack END VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnb_5 stack END VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnb_6 stack END VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xpa_1 bar START VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb_1 bar END VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xpb_2 bar END VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpb_3 bar END VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpb_4 bar END VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpb_5 bar END VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpb_6 bar END VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
* inverter driving OUT
xnf_1 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xnf_2 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnf_3 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnf_4 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnf_5 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnf_6 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnf_7 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnf_8 OUT bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xpf_1 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xpf_2 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_3 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_4 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_5 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_6 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_7 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_8 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_9 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_10 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_11 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xpf_12 OUT bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
.ends
