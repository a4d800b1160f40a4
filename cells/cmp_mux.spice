* 2:1 differential input select for the aux comparator

.subckt cmp_mux ap an bp bn sel selb outp outn vdd vss
* a side, on while sel is low
* ap carries the master's hold, which runs from 0.05 to 1.1 V, so it has a full gate. an carries
* the integrator's reset level near vref (0.19 to 0.23 V), which an NMOS passes. The two PMOS
* on an's side put 0.84 nA from their n-wells into the reset-level hold at fast_hot (operating
* point of the mux), which stays frozen for 9 us in a coarse decision. With the master's own PMOS
* switch it rose 7.8 mV, and the coarse search ended a trim step high there.
xnap ap selb outp vss sg13_lv_nmos w=1u l=0.13u
xpap ap sel outp vdd sg13_lv_pmos w=2u l=0.13u
xnan an selb outn vss sg13_lv_nmos w=1u l=0.13u

* b side, on while sel is high
* The tone's lag nodes sit within 0.1 V of vcm (0.17 to 0.43 V), which an NMOS passes, and an
* NMOS-only side leaves no PMOS diffusion on either comparator input. The aux lag is unchanged
* (make aux-lag: 145 to 178 ns over the corners).
xnbp bp sel outp vss sg13_lv_nmos w=1u l=0.13u
xnbn bn sel outn vss sg13_lv_nmos w=1u l=0.13u

coutp outp vss 5f
coutn outn vss 5f
.ends cmp_mux
