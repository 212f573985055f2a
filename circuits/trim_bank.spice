* trim_bank: fixed mim and four binary mim bits with nmos switches

.subckt trim_bank common switched t3 t2 t1 t0 vss

XC0 common switched cap_cmim w=57.41u l=57.41u $ 4.94 pF fixed

* bits; each switch keeps R_on C below 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C
XC1 common n0 cap_cmim w=11.29u l=11.29u $ 0.191 pF, least bit
XS0 n0 t0 switched vss sg13_lv_nmos w=10u l=0.13u ng=1 $ R_on C 0.73 % of 1/(2 pi 10 MHz) at slow, -40 C
XC2 common n1 cap_cmim w=16.27u l=16.27u $ 0.397 pF
XS1 n1 t1 switched vss sg13_lv_nmos w=20u l=0.13u ng=2 $ two fingers of XS0
XC3 common n2 cap_cmim w=23.3u l=23.3u $ 0.814 pF
XS2 n2 t2 switched vss sg13_lv_nmos w=40u l=0.13u ng=4 $ four 10 um fingers
XC4 common n3 cap_cmim w=33.43u l=33.43u $ 1.676 pF
XS3 n3 t3 switched vss sg13_lv_nmos w=70u l=0.13u ng=7 $ seven 10 um fingers

.ends
