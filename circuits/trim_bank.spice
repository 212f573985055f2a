* trim_bank: fixed mim and four mim bits with nmos switches, common on the top plate, written by design/trim_bank.py

.subckt trim_bank common switched t3 t2 t1 t0 vss

* each switch keeps R_on C under 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C

* fixed part, 25 units of 0.906 least bit
XC0_1 common switched cap_cmim w=14.46u l=14.46u
XC0_2 common switched cap_cmim w=14.46u l=14.46u
XC0_3 common switched cap_cmim w=14.46u l=14.46u
XC0_4 common switched cap_cmim w=14.46u l=14.46u
XC0_5 common switched cap_cmim w=14.46u l=14.46u
XC0_6 common switched cap_cmim w=14.46u l=14.46u
XC0_7 common switched cap_cmim w=14.46u l=14.46u
XC0_8 common switched cap_cmim w=14.46u l=14.46u
XC0_9 common switched cap_cmim w=14.46u l=14.46u
XC0_10 common switched cap_cmim w=14.46u l=14.46u
XC0_11 common switched cap_cmim w=14.46u l=14.46u
XC0_12 common switched cap_cmim w=14.46u l=14.46u
XC0_13 common switched cap_cmim w=14.46u l=14.46u
XC0_14 common switched cap_cmim w=14.46u l=14.46u
XC0_15 common switched cap_cmim w=14.46u l=14.46u
XC0_16 common switched cap_cmim w=14.46u l=14.46u
XC0_17 common switched cap_cmim w=14.46u l=14.46u
XC0_18 common switched cap_cmim w=14.46u l=14.46u
XC0_19 common switched cap_cmim w=14.46u l=14.46u
XC0_20 common switched cap_cmim w=14.46u l=14.46u
XC0_21 common switched cap_cmim w=14.46u l=14.46u
XC0_22 common switched cap_cmim w=14.46u l=14.46u
XC0_23 common switched cap_cmim w=14.46u l=14.46u
XC0_24 common switched cap_cmim w=14.46u l=14.46u
XC0_25 common switched cap_cmim w=14.46u l=14.46u

* bit 0
XC1_1 common n0 cap_cmim w=15.19u l=15.19u
XS0 n0 t0 switched vss sg13_lv_nmos w=20u l=0.13u ng=2

* bit 1
XC2_1 common n1 cap_cmim w=15.25u l=15.25u
XC2_2 common n1 cap_cmim w=15.25u l=15.25u
XS1 n1 t1 switched vss sg13_lv_nmos w=40u l=0.13u ng=4

* bit 2
XC3_1 common n2 cap_cmim w=15.34u l=15.34u
XC3_2 common n2 cap_cmim w=15.34u l=15.34u
XC3_3 common n2 cap_cmim w=15.34u l=15.34u
XC3_4 common n2 cap_cmim w=15.34u l=15.34u
XS2 n2 t2 switched vss sg13_lv_nmos w=80u l=0.13u ng=8

* bit 3
XC4_1 common n3 cap_cmim w=15.56u l=15.56u
XC4_2 common n3 cap_cmim w=15.56u l=15.56u
XC4_3 common n3 cap_cmim w=15.56u l=15.56u
XC4_4 common n3 cap_cmim w=15.56u l=15.56u
XC4_5 common n3 cap_cmim w=15.56u l=15.56u
XC4_6 common n3 cap_cmim w=15.56u l=15.56u
XC4_7 common n3 cap_cmim w=15.56u l=15.56u
XC4_8 common n3 cap_cmim w=15.56u l=15.56u
XS3 n3 t3 switched vss sg13_lv_nmos w=140u l=0.13u ng=14

.ends
