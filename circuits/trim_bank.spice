* trim_bank: fixed mim and four binary mim bits with nmos switches

.subckt trim_bank common switched t3 t2 t1 t0 vss

XC0A common switched cap_cmim w=55.49u l=55.49u $ half of the 9.24 pF fixed capacitance
XC0B common switched cap_cmim w=55.49u l=55.49u $ half of the 9.24 pF fixed capacitance

* bits; each switch keeps R_on C below 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C
XC1 common n0 cap_cmim w=15.79u l=15.79u $ 0.374 pF, least bit
XS0 n0 t0 switched vss sg13_lv_nmos w=20u l=0.13u ng=2 $ two 10 um fingers
XC2 common n1 cap_cmim w=22.57u l=22.57u $ 0.764 pF
XS1 n1 t1 switched vss sg13_lv_nmos w=40u l=0.13u ng=4 $ four 10 um fingers
XC3 common n2 cap_cmim w=32.23u l=32.23u $ 1.558 pF
XS2 n2 t2 switched vss sg13_lv_nmos w=80u l=0.13u ng=8 $ eight 10 um fingers
XC4 common n3 cap_cmim w=45.64u l=45.64u $ 3.125 pF
XS3 n3 t3 switched vss sg13_lv_nmos w=140u l=0.13u ng=14 $ fourteen 10 um fingers

.ends
