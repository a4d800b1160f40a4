* 1/sqrt(2) tap across the tone pins

.subckt divider p n tap out out_matched vss
* 41 equal rppd units of 2 kohm, 6 from p and 35 from n, so tap = cm + 29/41 (p - n)/2
* 82 kohm across the pins loads the 1 kohm sources by 2.4 %
xrp1 p a1 vss rppd w=2u l=15.6u
xrp2 a1 a2 vss rppd w=2u l=15.6u
xrp3 a2 a3 vss rppd w=2u l=15.6u
xrp4 a3 a4 vss rppd w=2u l=15.6u
xrp5 a4 a5 vss rppd w=2u l=15.6u
xrp6 a5 tap vss rppd w=2u l=15.6u
xrn1 n b1 vss rppd w=2u l=15.6u
xrn2 b1 b2 vss rppd w=2u l=15.6u
xrn3 b2 b3 vss rppd w=2u l=15.6u
xrn4 b3 b4 vss rppd w=2u l=15.6u
xrn5 b4 b5 vss rppd w=2u l=15.6u
xrn6 b5 b6 vss rppd w=2u l=15.6u
xrn7 b6 b7 vss rppd w=2u l=15.6u
xrn8 b7 b8 vss rppd w=2u l=15.6u
xrn9 b8 b9 vss rppd w=2u l=15.6u
xrn10 b9 b10 vss rppd w=2u l=15.6u
xrn11 b10 b11 vss rppd w=2u l=15.6u
xrn12 b11 b12 vss rppd w=2u l=15.6u
xrn13 b12 b13 vss rppd w=2u l=15.6u
xrn14 b13 b14 vss rppd w=2u l=15.6u
xrn15 b14 b15 vss rppd w=2u l=15.6u
xrn16 b15 b16 vss rppd w=2u l=15.6u
xrn17 b16 b17 vss rppd w=2u l=15.6u
xrn18 b17 b18 vss rppd w=2u l=15.6u
xrn19 b18 b19 vss rppd w=2u l=15.6u
xrn20 b19 b20 vss rppd w=2u l=15.6u
xrn21 b20 b21 vss rppd w=2u l=15.6u
xrn22 b21 b22 vss rppd w=2u l=15.6u
xrn23 b22 b23 vss rppd w=2u l=15.6u
xrn24 b23 b24 vss rppd w=2u l=15.6u
xrn25 b24 b25 vss rppd w=2u l=15.6u
xrn26 b25 b26 vss rppd w=2u l=15.6u
xrn27 b26 b27 vss rppd w=2u l=15.6u
xrn28 b27 b28 vss rppd w=2u l=15.6u
xrn29 b28 b29 vss rppd w=2u l=15.6u
xrn30 b29 b30 vss rppd w=2u l=15.6u
xrn31 b30 b31 vss rppd w=2u l=15.6u
xrn32 b31 b32 vss rppd w=2u l=15.6u
xrn33 b32 b33 vss rppd w=2u l=15.6u
xrn34 b33 b34 vss rppd w=2u l=15.6u
xrn35 b34 tap vss rppd w=2u l=15.6u
ctap tap vss 10f

* matched source resistance for the output detector
* The tap drives its detector through 10.2 kohm, and the detector's coupling resistor
* draws a real current, so the tap alone lost 0.5 % of its amplitude against the
* output detector. Five units in series give the output the same loss.
xro1 out c1 vss rppd w=2u l=15.6u
xro2 c1 c2 vss rppd w=2u l=15.6u
xro3 c2 c3 vss rppd w=2u l=15.6u
xro4 c3 c4 vss rppd w=2u l=15.6u
xro5 c4 out_matched vss rppd w=2u l=15.6u
cout out_matched vss 10f
.ends divider
