* Tow-Thomas biquad of the slave, low-pass output at the second op-amp
.subckt biquad sigp sign tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm ib1 ib2 vdd vss

xcore sigp sign tonep tonen s1p s1n t1p t1n vg1p vg1n o1p o1n vg2p vg2n outp outn f3p f3n
+ vtune sh0 sh1 sh2 sh3 vss slave_core

* input mux at the virtual ground, where the switch sees no signal swing
xmsp s1p muxb vg1p vss sg13_lv_nmos w=10u l=0.13u ng=2   $ about 50 ohm at tt, VGS = VDD - VCM
xmsn s1n muxb vg1n vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtp t1p mux vg1p vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtn t1n mux vg1n vss sg13_lv_nmos w=10u l=0.13u ng=2

* always-on dummy in R3 so that R3 and R1 carry the same switch
xmdp f3p vdd vg1p vss sg13_lv_nmos w=10u l=0.13u ng=2
xmdn f3n vdd vg1n vss sg13_lv_nmos w=10u l=0.13u ng=2

* integrators
xoa1 vg1p vg1n o1p o1n vcm ib1 vdd vss opamp_fd
xoa2 vg2p vg2n outp outn vcm ib2 vdd vss opamp_fd
.ends biquad
