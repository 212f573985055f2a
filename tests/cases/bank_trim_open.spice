* trim bank with its bits listed out of order

.subckt trim_bank common switched t3 t2 t1 t0 vss
XC0A common switched cap_cmim w=56.97u l=56.97u
XC4 common n3 cap_cmim w=46.19u l=46.19u
XS3 n3 t3 switched vss sg13_lv_nmos w=140u l=0.13u ng=14
XC1 common n0 cap_cmim w=15.98u l=15.98u
XS0 switched t0 n0 vss sg13_lv_nmos w=20u l=0.13u ng=2
XC2 common n1 cap_cmim w=22.84u l=22.84u
XS1 n1 t1 n2 vss sg13_lv_nmos w=40u l=0.13u ng=4
XC3 common n2 cap_cmim w=32.62u l=32.62u
XS2 n2 t2 switched vss sg13_lv_nmos w=80u l=0.13u ng=8
.ends
