* ccii_pos: mirror-feedback CCII+

.subckt ccii_pos y x z vbn vbp vbpc vbnc vdd vss

* input pair, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=32u l=1u ng=8
XT1 g g y vss sg13_lv_nmos w=4u l=1u ng=1

* pmos mirror, weak inversion for the x headroom
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT3 g d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2
XT5 d5 d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2
XT5C d7 vbpc d5 vdd sg13_lv_pmos w=20u l=0.26u ng=2
XT6 d6 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT6C z vbpc d6 vdd sg13_lv_pmos w=160u l=0.26u ng=16

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=8u l=2u ng=1
XT8 y d7 vss vss sg13_lv_nmos w=8u l=2u ng=1

* sinks; I2 is left without a cascode so that its conductance at z cancels that of I1 at x
XI1 x vbn vss vss sg13_lv_nmos w=64u l=2u ng=8
XI2 z vbn vss vss sg13_lv_nmos w=64u l=2u ng=8

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1

.ends
