* a current mirror of two to one, read by a meter
.subckt mirror_bench vdd
iin 0 a dc 0 ac 1
XM1 a a 0 0 sg13_lv_nmos w=2u l=1u
XM2 out a 0 0 sg13_lv_nmos w=4u l=1u $ twice XM1
vm out vdd dc 0
.ends
