* ccii_pos: mirror-feedback CCII+

.subckt ccii_pos y x z vbn vbp vbpc vdd vss

* input pair, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=32u l=1u ng=8 $ x side 80 uA, 2.5 uA/um, L 1 um for matching
XT1 g g y vss sg13_lv_nmos w=4u l=1u ng=1 $ one eighth of XT2 so its VGS equals XT2's at 10 uA

* pmos mirror, weak inversion for the x headroom
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ 0.5 uA/um keeps VSG near 0.49 V at slow and -40 C
XT3 g d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ one eighth of XT4, feeds T1
XT5 d5 d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ one eighth of XT4, feeds the y return
XT5C d7 vbpc d5 vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ holds XT5's drain near XT4's
XT6 d6 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ full copy of XT4 to z
XT6C z vbpc d6 vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ raises r_z; source near XT4's drain

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=32u l=4u ng=4 $ L 4 um for a low y conductance
XT8 y d7 vss vss sg13_lv_nmos w=32u l=4u ng=4 $ matched to XT7, takes T1's current out of y

* sinks; I2 is left without a cascode so that its conductance at z cancels that of I1 at x
XI1 x vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ x sink, 5 uA per 8 um finger on vbn, weak inversion
XI2 z vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ matched to XI1

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 $ a few hundred nA, lets the mirror start

.ends
