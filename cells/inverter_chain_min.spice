* smallest inverter chain the generator draws: one stage of 0.15 um devices,
* whose dogbone contacts give each diffusion 0.67 um of length

.subckt inverter_chain_min IN OUT VDD VSS
xn1_1 OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
xp1_1 OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends
