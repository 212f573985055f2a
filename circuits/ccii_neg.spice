* ccii_neg: mirror-feedback CCII- with a pmos z output

.subckt ccii_neg y x z vbn vbpc vdd vss

* input pair, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32 $ x side 160 uA at 1.25 uA/um, weak inversion for gm and a low r_x
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4 $ one eighth of XT2, so its VGS equals XT2's at 20 uA

* pmos mirror
XT4 d4 d4 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=32 $ L 0.5 um for T3's drain on the gate node, 0.67 uA/um lowers T2's drain
XT3 g d4 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 $ one eighth of XT4, feeds T1
XT5 d5 d4 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 $ one eighth of XT4, feeds the y return
XT5C d7 vbpc d5 d5 sg13_lv_pmos w=40u l=0.26u ng=4 $ holds XT5's drain at XT4's, body on its source
XT6 n d4 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=32 $ full copy of XT4 into n

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=64u l=4u ng=8 $ L 4 um for a low y conductance
XT8 y d7 vss vss sg13_lv_nmos w=64u l=4u ng=8 $ matched to XT7, takes T1's current out of y

* x sink
XI1 x vbn vss vss sg13_lv_nmos w=256u l=2u ng=32 $ 5 uA per 8 um finger on vbn, weak inversion

* Node n sits one diode drop below vdd, so no nmos device under z is stacked.
* It takes I1 + ix from XT6 and returns the replica of the x sink and a copy
* of the z sink, so XT13 carries I3 - ix and every sink conductance cancels at z.
XT2R n g xr vss sg13_lv_nmos w=128u l=1u ng=32 $ replica of XT2
XI1R xr vbn vss vss sg13_lv_nmos w=256u l=2u ng=32 $ replica of XI1
XT15 n gz zr vss sg13_lv_nmos w=256u l=1u ng=64 $ 80 uA at 0.31 uA/um, deep in weak inversion for its drain headroom at 1.08 V
XI3 zr vbz vss vss sg13_lv_nmos w=256u l=2u ng=32 $ matched to XI4
XT13 n n vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ 0.5 uA/um at L 0.26 um, n sits 35 mV to 70 mV above XT4's drain

* z output, 80 uA; T13 keeps 27 uA or more at 10 MHz and 200 mVpp
XT14 d14 n vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ copy of XT13
XT14C z vbpc d14 d14 sg13_lv_pmos w=160u l=0.26u ng=16 $ raises r_z, holds XT14's drain at XT13's, body on its source
XI4 z vbz vss vss sg13_lv_nmos w=256u l=2u ng=32 $ the one sink under z, at half XI1's density for the trough at 125 C

* z lifted by one gate drop for XT15, with its current returned
XT20 d20 d20 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ diode for the copy of XT21
XT21 d20 vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 $ 20 uA off vbn, feeds XT17 and the z sinks' line
XT17 gz d20 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ copy of XT20, low density for headroom at 1.08 V
XT18 gz gz z vss sg13_lv_nmos w=24u l=1u ng=6 $ see below
XT19 z vbz vss vss sg13_lv_nmos w=64u l=2u ng=8 $ returns XT17's current

* XT18 runs at 2.7 times XT15's density. The extra gate drop makes up for the
* higher drain voltage of XT15, so that zr sits at z and XI3 and XI4 leave
* saturation together at the trough at 125 C.

* gate line of the z sinks
XT22 vbz d20 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ copy of XT20
XT23 vbz vbz vss vss sg13_lv_nmos w=80u l=2u ng=10 $ 3.2 times below XI4's width, near the z current of a vbn sink

* The z sinks sit at half the density of the vbn sinks, on a line of their own,
* so that they keep saturation at the trough of z at 125 C. The line's own noise
* reaches z through XI3 and XI4 alike and cancels there.

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 $ about 1 uA, starts the mirror within 5 us

.ends
