* trim_bank: fixed mim and four binary mim bits with nmos switches

.subckt trim_bank common switched t3 t2 t1 t0 vss

XC0 common switched cap_cmim w=57.27u l=57.27u

* bits; each switch keeps R_on C below 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C
XC1 common n0 cap_cmim w=11.49u l=11.49u
XS0 n0 t0 switched vss sg13_lv_nmos w=10u l=0.13u ng=1
XC2 common n1 cap_cmim w=16.26u l=16.26u
XS1 n1 t1 switched vss sg13_lv_nmos w=20u l=0.13u ng=2
XC3 common n2 cap_cmim w=23.01u l=23.01u
XS2 n2 t2 switched vss sg13_lv_nmos w=30u l=0.13u ng=3
XC4 common n3 cap_cmim w=32.54u l=32.54u
XS3 n3 t3 switched vss sg13_lv_nmos w=60u l=0.13u ng=6

.ends
