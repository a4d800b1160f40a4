* leewaytune switched-capacitor bank of the master
.subckt cap_bank left right b0 b1 b2 b3 b4 half cref vss

* fixed part, 2.83 pF
* Csc is 3.14 pF at code 15.5, so Cfix is that less 15.5 units of 20 fF.
xcf1 left right cap_cmim w=30.66u l=30.66u
xcf2 left right cap_cmim w=30.66u l=30.66u

* binary bits, 20 fF units
* The 3.6 um square gives 19.4 fF of area and 0.6 fF of edge. Bits are whole units so their edges scale too.
xc0_0 left n0 cap_cmim w=3.6u l=3.6u
xs0 n0 b0 right vss sg13_lv_nmos w=1u l=0.13u ng=1

xc1_0 left n1 cap_cmim w=3.6u l=3.6u
xc1_1 left n1 cap_cmim w=3.6u l=3.6u
xs1 n1 b1 right vss sg13_lv_nmos w=1u l=0.13u ng=1

xc2_0 left n2 cap_cmim w=3.6u l=3.6u
xc2_1 left n2 cap_cmim w=3.6u l=3.6u
xc2_2 left n2 cap_cmim w=3.6u l=3.6u
xc2_3 left n2 cap_cmim w=3.6u l=3.6u
xs2 n2 b2 right vss sg13_lv_nmos w=1u l=0.13u ng=1

xc3_0 left n3 cap_cmim w=3.6u l=3.6u
xc3_1 left n3 cap_cmim w=3.6u l=3.6u
xc3_2 left n3 cap_cmim w=3.6u l=3.6u
xc3_3 left n3 cap_cmim w=3.6u l=3.6u
xc3_4 left n3 cap_cmim w=3.6u l=3.6u
xc3_5 left n3 cap_cmim w=3.6u l=3.6u
xc3_6 left n3 cap_cmim w=3.6u l=3.6u
xc3_7 left n3 cap_cmim w=3.6u l=3.6u
xs3 n3 b3 right vss sg13_lv_nmos w=1u l=0.13u ng=1

xc4_0 left n4 cap_cmim w=3.6u l=3.6u
xc4_1 left n4 cap_cmim w=3.6u l=3.6u
xc4_2 left n4 cap_cmim w=3.6u l=3.6u
xc4_3 left n4 cap_cmim w=3.6u l=3.6u
xc4_4 left n4 cap_cmim w=3.6u l=3.6u
xc4_5 left n4 cap_cmim w=3.6u l=3.6u
xc4_6 left n4 cap_cmim w=3.6u l=3.6u
xc4_7 left n4 cap_cmim w=3.6u l=3.6u
xc4_8 left n4 cap_cmim w=3.6u l=3.6u
xc4_9 left n4 cap_cmim w=3.6u l=3.6u
xc4_10 left n4 cap_cmim w=3.6u l=3.6u
xc4_11 left n4 cap_cmim w=3.6u l=3.6u
xc4_12 left n4 cap_cmim w=3.6u l=3.6u
xc4_13 left n4 cap_cmim w=3.6u l=3.6u
xc4_14 left n4 cap_cmim w=3.6u l=3.6u
xc4_15 left n4 cap_cmim w=3.6u l=3.6u
xs4 n4 b4 right vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 0.4 ns with 320 fF

* half-LSB bit, 10 fF, switched in with ready
xch left nh cap_cmim w=2.53u l=2.53u
xsh nh half right vss sg13_lv_nmos w=1u l=0.13u ng=1

* coarse reference bit, 0.515 pF
* With the bank at code 13.5 it makes Csc the poly target less half a trim step, so the search rounds
* to the nearest step. It is about 25 fF smaller than the capacitor ratio alone asks, because the
* coarse integration still reads about 0.2 step low with the integrator's ramp compensation (the
* hold's injection and what the compensation leaves of the integrator's error).
xcr left nr cap_cmim w=18.48u l=18.48u
xsr nr cref right vss sg13_lv_nmos w=2u l=0.13u ng=1

* switch-side wiring
cwire right vss 15f
.ends cap_bank
