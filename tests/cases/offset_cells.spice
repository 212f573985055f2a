* conveyors cut down to the devices on their ports

.subckt ccii_pos y x z vbn vbp vbpc vdd vss
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4
XT6C z vbpc d6 vdd sg13_lv_pmos w=320u l=0.26u ng=32
XT8 y d7 vss vss sg13_lv_nmos w=64u l=4u ng=8
XI1 x vbn vss vss sg13_lv_nmos w=256u l=2u ng=32
XI2 z vbn vss vss sg13_lv_nmos w=256u l=2u ng=32
XW1 z vss cparasitic c=20f
.ends

.subckt ccii_neg y x z vbn vbp vbpc vdd vss
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4
XT8 y d7 vss vss sg13_lv_nmos w=64u l=4u ng=8
XI1 x vbn vss vss sg13_lv_nmos w=256u l=2u ng=32
XT14C z vbpc d14 vdd sg13_lv_pmos w=160u l=0.26u ng=16
XI4 z vbn vss vss sg13_lv_nmos w=128u l=2u ng=16
XT18 gz gz z vss sg13_lv_nmos w=12u l=1u ng=3
.ends

.subckt ccii_buffer y x vbn vbp vbpc vdd vss
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4
XT8 y d7 vss vss sg13_lv_nmos w=32u l=4u ng=4
XI1 x vbn vss vss sg13_lv_nmos w=128u l=2u ng=16
XCC g y cap_cmim w=30u l=30u
C1 x vss 10f
.ends
