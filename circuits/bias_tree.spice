* bias_tree: gate lines from the 10 uA bench current

.subckt bias_tree ibias vbn vbp vbpc vbnc vdd vss

XD0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1

* pmos line
XM1 vbp ibias vss vss sg13_lv_nmos w=32u l=2u ng=4
XP0 vbp vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8

* nmos line
XP1 vbn vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8
XN0 vbn vbn vss vss sg13_lv_nmos w=32u l=2u ng=4

* pmos cascode line, a replica of the mirror diode and cascode
XP2 pc1 pc1 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2
XP3 vbpc vbpc pc1 vdd sg13_lv_pmos w=20u l=0.26u ng=2
XM2 vbpc vbn vss vss sg13_lv_nmos w=8u l=2u ng=1

* nmos cascode line
XP4 vbnc vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XN1 vbnc vbnc vss vss sg13_lv_nmos w=1u l=2u ng=1

.ends
