* ccii_neg: mirror-feedback CCII- with a replica-fed z source

.subckt ccii_neg y x z vbn vbp vbpc vbnc vdd vss

* input pair, y side at one eighth of the x side
XT2 d4 g x vss sg13_lv_nmos w=32u l=1u ng=8
XT1 g g y vss sg13_lv_nmos w=4u l=1u ng=1

* pmos mirror
XT4 d4 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT3 g d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2
XT5 d5 d4 vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2
XT5C d7 vbpc d5 vdd sg13_lv_pmos w=20u l=0.26u ng=2
XT6 d6 d4 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT6C d9 vbpc d6 vdd sg13_lv_pmos w=160u l=0.26u ng=16

* y current return
XT7 d7 d7 vss vss sg13_lv_nmos w=8u l=2u ng=1
XT8 y d7 vss vss sg13_lv_nmos w=8u l=2u ng=1

* z sink, low-voltage cascode mirror
XT9C d9 vbnc s9 vss sg13_lv_nmos w=64u l=0.5u ng=8
XT9 s9 d9 vss vss sg13_lv_nmos w=64u l=2u ng=8
XT10C z vbnc s10 vss sg13_lv_nmos w=64u l=0.5u ng=8
XT10 s10 d9 vss vss sg13_lv_nmos w=64u l=2u ng=8

* x sink and its replica; the replica current is the z source, so both sinks' conductances cancel at z
XI1 x vbn vss vss sg13_lv_nmos w=64u l=2u ng=8
XT2R d11 g xr vss sg13_lv_nmos w=32u l=1u ng=8
XI1R xr vbn vss vss sg13_lv_nmos w=64u l=2u ng=8
XT11 d11 d11 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT12 d12 d11 vdd vdd sg13_lv_pmos w=160u l=0.26u ng=16
XT12C z vbpc d12 vdd sg13_lv_pmos w=160u l=0.26u ng=16

* start-up
XS1 d4 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XS2 d11 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1

.ends
