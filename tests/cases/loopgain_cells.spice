* two cells as signoff writes them
.subckt bias_tree ibias vbn vbp vbpc vdd vss
XN0 vbn vbn vss vss sg13_lv_nmos w=64u l=2u ng=8
.ends bias_tree

.subckt ccii_buffer y x vbn vbp vbpc vdd vss
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT3 g d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2
XI1 x vbn vss vss sg13_lv_nmos w=128u l=2u ng=16
XS1 d4 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
.ends ccii_buffer
