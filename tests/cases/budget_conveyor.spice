* a conveyor core for the budget's netlist reading
.subckt core_cell y x vbn vbpc vdd vss
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4
XT4 d4 d4 vdd vdd sg13_lv_pmos w=320u l=0.26u ng=32
XT5 d5 d4 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4
XT5C d7 vbpc d5 d5 sg13_lv_pmos w=40u l=0.26u ng=4
XI1 x vbn vss vss sg13_lv_nmos w=256u l=2u ng=32
XCC g y cap_cmim w=30u l=30u
XR1 x vss vss rppd w=4u l=15.2u b=0 ps=0.18u
.ends

* a transistor that lost its bulk
.subckt broken_cell a b c
XT1 a b c sg13_lv_nmos w=1u l=1u
.ends

* passives alone
.subckt passive_cell a b
XR1 a b 0 rppd w=4u l=15.2u b=0 ps=0.18u
.ends

* a cascode with nothing under its source
.subckt orphan_cell x vbn vbpc vdd vss
XT5C d7 vbpc d5 d5 sg13_lv_pmos w=40u l=0.26u ng=4
XI1 x vbn vss vss sg13_lv_nmos w=256u l=2u ng=32
.ends

* a cascode over its copy, and no sink line
.subckt unsunk_cell vbpc vdd
XT5 d5 d4 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4
XT5C d7 vbpc d5 d5 sg13_lv_pmos w=40u l=0.26u ng=4
.ends
