* ccii_buffer: conveyor without z, compensated for the 2 pF load

.subckt ccii_buffer y x vbn vbp vbpc vdd vss

* input pair in weak inversion, y side at a quarter of the x side
XT2 d4 g x vss sg13_lv_nmos w=128u l=1u ng=32
XT1 g g y vss sg13_lv_nmos w=32u l=1u ng=8

* pmos mirror
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT3 g d4 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4
XT5 d5 d4 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4
XT5C d7 vbpc d5 vdd sg13_lv_pmos w=40u l=0.26u ng=4

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=16u l=2u ng=2
XT8 y d7 vss vss sg13_lv_nmos w=16u l=2u ng=2

XI1 x vbn vss vss sg13_lv_nmos w=64u l=2u ng=8

* compensation, returned to y so that z2 carries none of its current
XCC g y cap_cmim w=30u l=30u

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1

.ends
