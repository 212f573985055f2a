* bias_tree: gate lines from the 10 uA bench current

.subckt bias_tree ibias vbn vbpc vdd vss

XD0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1 $ 10 uA bench current, L 2 um

* pmos line
XM1 vbp ibias vss vss sg13_lv_nmos w=32u l=2u ng=4 $ four times XD0, 40 uA
XP0 vbp vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ vbp diode, 5 uA per finger, L 2 um for matching

* nmos line
XP1 vbn vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ copy of XP0, 40 uA into XN0
XN0 vbn vbn vss vss sg13_lv_nmos w=64u l=2u ng=8 $ vbn diode, 5 uA per 8 um finger, large area for a quiet line

* pmos cascode line, a replica of the mirror diode and cascode
XP2 pc1 pc1 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ XT4's density
XP3 vbpc vbpc pc1 pc1 sg13_lv_pmos w=20u l=0.26u ng=2 $ the cascodes' density, body on its source like them
XM2 vbpc vbw vss vss sg13_lv_nmos w=64u l=2u ng=8 $ 10 uA in weak inversion, vbpc is near 0.15 V at slow, 1.08 V, -40 C

* weak-inversion line for the stack sink
XP4 vbw vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 uA, two fingers of XP0
XN2 vbw vbw vss vss sg13_lv_nmos w=64u l=2u ng=8 $ 1.25 uA per finger

.ends
