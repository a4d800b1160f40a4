* leewaytune master reference buffer, two-stage Miller, PMOS input
.subckt opamp_ref inp inn out ib vdd vss

* bias diode, 5 uA
xmb ib ib vdd vdd sg13_lv_pmos w=30u l=2u ng=6

* input stage
xmt tail ib vdd vdd sg13_lv_pmos w=60u l=2u ng=12  $ 10 uA tail
xm1 o1 inp tail tail sg13_lv_pmos w=12u l=1u ng=4  $ gm/ID 15 at 5 uA, as in the integrator
xm2 o1b inn tail tail sg13_lv_pmos w=12u l=1u ng=4
xm3 o1b o1b vss vss sg13_lv_nmos w=4u l=2u ng=1
xm4 o1 o1b vss vss sg13_lv_nmos w=4u l=2u ng=1

* output stage
* The bank adds up to 3.7 pF to the 2.4 pF decoupling in its phase, so the second pole has to sit
* above twice the unity-gain frequency with 6 pF on the output.
xm6 out o1 vss vss sg13_lv_nmos w=24u l=2u ng=4  $ 30 uA, six times M4
xm7 out ib vdd vdd sg13_lv_pmos w=180u l=2u ng=36  $ 30 uA

* Miller compensation with nulling resistor
xcc o1 nz cap_cmim w=36.45u l=36.45u  $ 2 pF
xrz nz out vss rppd w=0.5u l=10.6u

cw1 o1 vss 5f
cw2 out vss 10f
.ends opamp_ref
