* 2:1 differential input select for the aux comparator

.subckt cmp_mux ap an bp bn sel selb outp outn vdd vss
* a side, on while sel is low
xnap ap selb outp vss sg13_lv_nmos w=1u l=0.13u
xpap ap sel outp vdd sg13_lv_pmos w=2u l=0.13u
xnan an selb outn vss sg13_lv_nmos w=1u l=0.13u
xpan an sel outn vdd sg13_lv_pmos w=2u l=0.13u
* full gates, because the integrator side runs from 0.05 to 1.1 V

* b side, on while sel is high
xnbp bp sel outp vss sg13_lv_nmos w=1u l=0.13u
xpbp bp selb outp vdd sg13_lv_pmos w=2u l=0.13u
xnbn bn sel outn vss sg13_lv_nmos w=1u l=0.13u
xpbn bn selb outn vdd sg13_lv_pmos w=2u l=0.13u

coutp outp vss 5f
coutn outn vss 5f
.ends cmp_mux
