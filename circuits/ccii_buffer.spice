* ccii_buffer: conveyor without z, compensated for the 2 pF load

.subckt ccii_buffer y x vbn vbpc vdd vss

* input pair in weak inversion, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32 $ x side 80 uA at 0.63 uA/um, weak inversion for gm into 2 pF
XT1 g g y vss sg13_lv_nmos w=20u l=1u ng=5 $ a quarter wider than an eighth of XT2, see below

* pmos mirror
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16 $ 0.5 uA/um keeps VSG near 0.49 V at slow and -40 C
XT3 g d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ one eighth of XT4, feeds T1
XT5 d5 d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 $ one eighth of XT4, feeds the y return
XT5C d7 vbpc d5 d5 sg13_lv_pmos w=20u l=0.26u ng=2 $ holds XT5's drain near XT4's, body on its source

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=32u l=4u ng=4 $ L 4 um for a low y conductance
XT8 y d7 vss vss sg13_lv_nmos w=32u l=4u ng=4 $ matched to XT7, takes T1's current out of y

XI1 x vbn vss vss sg13_lv_nmos w=128u l=2u ng=16 $ x sink, 5 uA per 8 um finger on vbn

* compensation, returned to y so that z2 carries none of its current
XCC g y cap_cmim w=30u l=30u $ 1.35 pF, damps the loop with the 2 pF load

* XT1 runs at four fifths of XT2's density. Its lower gate drop puts x about
* 8 mV below y, which centres the filter's output offset at tt.

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 $ about 0.6 uA, lets the mirror start within 5 us

.ends
