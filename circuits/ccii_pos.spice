* ccii_pos: mirror-feedback CCII+

.subckt ccii_pos y x z vbn vbpc vdd vss

* input pair, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32 $ x side 160 uA at 1.25 uA/um, weak inversion for gm and a low r_x
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4 $ one eighth of XT2, so its VGS equals XT2's at 20 uA

* pmos mirror, weak inversion for the x headroom
* Each cascode sits in a well of its own tied to its source. Without body effect
* its gate drop matches XP3's, and the sink of the vbpc stack keeps 17 mV of
* headroom at slow, 1.08 V, -40 C.
XT4 d4 d4 vdd vdd sg13_lv_pmos w=320u l=0.26u ng=32 $ 0.5 uA/um keeps VSG near 0.49 V at slow and -40 C
XT3 g d4 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4 $ one eighth of XT4, feeds T1
XT5 d5 d4 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4 $ one eighth of XT4, feeds the y return
XT5C d7 vbpc d5 d5 sg13_lv_pmos w=40u l=0.26u ng=4 $ holds XT5's drain at XT4's
XT6 d6 d4 vdd vdd sg13_lv_pmos w=320u l=0.26u ng=32 $ full copy of XT4 to z
XT6C z vbpc d6 d6 sg13_lv_pmos w=320u l=0.26u ng=32 $ raises r_z, holds XT6's drain at XT4's

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=64u l=4u ng=8 $ L 4 um for a low y conductance
XT8 y d7 vss vss sg13_lv_nmos w=64u l=4u ng=8 $ matched to XT7, takes T1's current out of y

* sinks; I2 is left without a cascode so that its conductance at z cancels that of I1 at x
XI1 x vbn vss vss sg13_lv_nmos w=256u l=2u ng=32 $ 5 uA per 8 um finger on vbn, weak inversion for the trough
XI2 z vbn vss vss sg13_lv_nmos w=256u l=2u ng=32 $ matched to XI1

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 $ about 1 uA, starts the mirror within 5 us

.ends
