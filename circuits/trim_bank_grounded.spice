* trim_bank_grounded: fixed mim and four mim bits with nmos switches, common on the bottom plate, written by design/trim_bank.py

.subckt trim_bank_grounded common switched t3 t2 t1 t0 vss

* each switch keeps R_on C under 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C

* fixed part, 25 units of 0.906 least bit
XC0_1 switched common cap_cmim w=14.46u l=14.46u
XC0_2 switched common cap_cmim w=14.46u l=14.46u
XC0_3 switched common cap_cmim w=14.46u l=14.46u
XC0_4 switched common cap_cmim w=14.46u l=14.46u
XC0_5 switched common cap_cmim w=14.46u l=14.46u
XC0_6 switched common cap_cmim w=14.46u l=14.46u
XC0_7 switched common cap_cmim w=14.46u l=14.46u
XC0_8 switched common cap_cmim w=14.46u l=14.46u
XC0_9 switched common cap_cmim w=14.46u l=14.46u
XC0_10 switched common cap_cmim w=14.46u l=14.46u
XC0_11 switched common cap_cmim w=14.46u l=14.46u
XC0_12 switched common cap_cmim w=14.46u l=14.46u
XC0_13 switched common cap_cmim w=14.46u l=14.46u
XC0_14 switched common cap_cmim w=14.46u l=14.46u
XC0_15 switched common cap_cmim w=14.46u l=14.46u
XC0_16 switched common cap_cmim w=14.46u l=14.46u
XC0_17 switched common cap_cmim w=14.46u l=14.46u
XC0_18 switched common cap_cmim w=14.46u l=14.46u
XC0_19 switched common cap_cmim w=14.46u l=14.46u
XC0_20 switched common cap_cmim w=14.46u l=14.46u
XC0_21 switched common cap_cmim w=14.46u l=14.46u
XC0_22 switched common cap_cmim w=14.46u l=14.46u
XC0_23 switched common cap_cmim w=14.46u l=14.46u
XC0_24 switched common cap_cmim w=14.46u l=14.46u
XC0_25 switched common cap_cmim w=14.46u l=14.46u

* bit 0
XC1_1 n0 common cap_cmim w=15.19u l=15.19u
XS0 n0 t0 switched vss sg13_lv_nmos w=20u l=0.13u ng=2

* bit 1
XC2_1 n1 common cap_cmim w=15.25u l=15.25u
XC2_2 n1 common cap_cmim w=15.25u l=15.25u
XS1 n1 t1 switched vss sg13_lv_nmos w=40u l=0.13u ng=4

* bit 2
XC3_1 n2 common cap_cmim w=15.34u l=15.34u
XC3_2 n2 common cap_cmim w=15.34u l=15.34u
XC3_3 n2 common cap_cmim w=15.34u l=15.34u
XC3_4 n2 common cap_cmim w=15.34u l=15.34u
XS2 n2 t2 switched vss sg13_lv_nmos w=80u l=0.13u ng=8

* bit 3
XC4_1 n3 common cap_cmim w=15.56u l=15.56u
XC4_2 n3 common cap_cmim w=15.56u l=15.56u
XC4_3 n3 common cap_cmim w=15.56u l=15.56u
XC4_4 n3 common cap_cmim w=15.56u l=15.56u
XC4_5 n3 common cap_cmim w=15.56u l=15.56u
XC4_6 n3 common cap_cmim w=15.56u l=15.56u
XC4_7 n3 common cap_cmim w=15.56u l=15.56u
XC4_8 n3 common cap_cmim w=15.56u l=15.56u
XS3 n3 t3 switched vss sg13_lv_nmos w=140u l=0.13u ng=14

.ends
