* ccii_neg: mirror-feedback CCII- with a pmos z output

.subckt ccii_neg y x z vbn vbp vbpc vdd vss

* input pair, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=32u l=1u ng=8 $ x side 80 uA, 2.5 uA/um, L 1 um for matching
XT1 g g y vss sg13_lv_nmos w=4u l=1u ng=1 $ one eighth of XT2 so its VGS equals XT2's at 10 uA

* pmos mirror
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ 0.5 uA/um keeps VSG near 0.49 V at slow and -40 C
XT3 d3 d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ one eighth of XT4, feeds T1
XT3P g vbpc d3 vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ holds XT3's drain at XT4's where headroom allows
XT5 d5 d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ one eighth of XT4, feeds the y return
XT5C d7 vbpc d5 vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ holds XT5's drain near XT4's
XT6 n d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ full copy of XT4 into n, which sits at XT4's drain voltage

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=32u l=4u ng=4 $ L 4 um for a low y conductance
XT8 y d7 vss vss sg13_lv_nmos w=32u l=4u ng=4 $ matched to XT7, takes T1's current out of y

* x sink
XI1 x vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ x sink, 5 uA per 8 um finger on vbn, weak inversion

* Node n sits one diode drop below vdd, so no nmos device under z is stacked.
* It takes I1 + ix from XT6 and returns the replica of the x sink and a copy
* of the z sink, so XT13 carries I3 - ix and every sink conductance cancels at z.
XT2R n g xr vss sg13_lv_nmos w=32u l=1u ng=8 $ replica of XT2
XI1R xr vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ replica of XI1
XT15 n gz zr vss sg13_lv_nmos w=32u l=1u ng=8 $ copy of XT2's density, so zr follows z
XI3 zr vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ matched to XI4
XT13 n n vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ diode at XT4's density, so n matches XT4's drain

* z output
XT14 d14 n vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ copy of XT13
XT14C z vbpc d14 vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ raises r_z; same as the ccii_pos cascode
XI4 z vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ z sink, matched to XI1 and its conductance cancelled through XI3

* level of z lifted by one input-pair gate drop, with its current returned
XT17 gz vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ 10 uA from vbp, two fingers of the vbp diode
XT18 gz gz z vss sg13_lv_nmos w=4u l=1u ng=1 $ XT1's density, so gz sits one T2 gate drop above z
XT19 z vbn vss vss sg13_lv_nmos w=16u l=2u ng=2 $ returns XT17's current, one eighth of XI4

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 $ a few hundred nA, lets the mirror start

.ends
