* leewaytune master integrator op-amp, two-stage Miller, PMOS input
.subckt opamp_int inp inn out ib vdd vss

* bias diode, 5 uA
xmb ib ib vdd vdd sg13_lv_pmos w=15u l=1u ng=3  $ 0.33 uA/um, gm/ID 16, shared density with tail and M7

* input stage
xmt tail ib vdd vdd sg13_lv_pmos w=15u l=1u ng=3  $ 5 uA tail, 1:1
xm1 o1 inp tail tail sg13_lv_pmos w=6u l=1u ng=2  $ gm/ID 15 at 2.5 uA, gm1 37 uS
xm2 o1b inn tail tail sg13_lv_pmos w=6u l=1u ng=2
xm3 o1b o1b vss vss sg13_lv_nmos w=2u l=2u ng=1  $ 1.25 uA/um, same density as M6 for no systematic offset
xm4 o1 o1b vss vss sg13_lv_nmos w=2u l=2u ng=1

* output stage
xm6 out o1 vss vss sg13_lv_nmos w=12u l=2u ng=4  $ 15 uA, gm2 about 200 uS, L=2u for gain at low output
xm7 out ib vdd vdd sg13_lv_pmos w=45u l=1u ng=9  $ 15 uA at gm/ID 16, so out reaches vdd - 0.12 V

* Miller compensation with nulling resistor
* Cc of 0.5 pF puts GBW near 12 MHz, and 5.7 kOhm (about 1/gm2) moves the zero out of the right half plane.
xcc o1 nz cap_cmim w=18.2u l=18.2u
xrz nz out vss rppd w=0.5u l=10.6u

cw1 o1 vss 5f
cw2 out vss 10f
.ends opamp_int
