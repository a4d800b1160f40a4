* R-MOSFET string: poly at a, trim segments, triode NMOS group at the virtual ground b
.subckt rmos a b vtune sh0 sh1 sh2 sh3 byp vss params: units=7

* Poly length per unit. The fixed part is 0.72 of the nominal poly and one trim step
* is 0.035 of it. Every piece takes 0.274 um off its length for its two contacts
* (70 ohm at w = 1 um), so that the strings of 5, 7 and 28 units scale exactly.
.param lfix={units*26.99u - 0.274u}
.param lstep={units*1.3122u}
.param lcon=0.274u
.param wsw={70u/units}

* fixed poly
xfix a t3 vss rppd w=1u l={lfix}

* trim segments, 8 4 2 1 steps
xseg3 t3 t2 vss rppd w=1u l={8*lstep - lcon}
xseg2 t2 t1 vss rppd w=1u l={4*lstep - lcon}
xseg1 t1 t0 vss rppd w=1u l={2*lstep - lcon}
xseg0 t0 mid vss rppd w=1u l={lstep - lcon}

* trim switches, about 50 ohm each at tt for units = 7, width scaled with 1/units to keep their share
xsw3 t3 sh3 t2 vss sg13_lv_nmos w={wsw} l=0.13u
xsw2 t2 sh2 t1 vss sg13_lv_nmos w={wsw} l=0.13u
xsw1 t1 sh1 t0 vss sg13_lv_nmos w={wsw} l=0.13u
xsw0 t0 sh0 mid vss sg13_lv_nmos w={wsw} l=0.13u

* triode group, W/L = 12 per unit
* At W/L = 8 the master needed 0.80 V at code 16 and 1.09 V at code 31 at slow_hot (1.08 V,
* 125 degC), beyond the tune buffer. At 12 it needs 0.67 and 0.91 V there, and 0.60 V at code 0
* at fast_cold.
xtri mid vtune b vss sg13_lv_nmos w=12u l={units*1u}

* bypass of the triode group, a dummy in the slave
xbyp mid byp b vss sg13_lv_nmos w={wsw} l=0.13u

* wire load along the trim row
cw3 t3 vss 3f
cwm mid vss 3f
.ends rmos

* The same string without the estimated wire load, for slave_core, whose extracted layout brings
* its own. Keep its devices equal to those of rmos above.
.subckt rmos_drawn a b vtune sh0 sh1 sh2 sh3 byp vss params: units=7
.param lfix={units*26.99u - 0.274u}
.param lstep={units*1.3122u}
.param lcon=0.274u
.param wsw={70u/units}

* fixed poly and trim segments
xfix a t3 vss rppd w=1u l={lfix}
xseg3 t3 t2 vss rppd w=1u l={8*lstep - lcon}
xseg2 t2 t1 vss rppd w=1u l={4*lstep - lcon}
xseg1 t1 t0 vss rppd w=1u l={2*lstep - lcon}
xseg0 t0 mid vss rppd w=1u l={lstep - lcon}

* trim switches
xsw3 t3 sh3 t2 vss sg13_lv_nmos w={wsw} l=0.13u
xsw2 t2 sh2 t1 vss sg13_lv_nmos w={wsw} l=0.13u
xsw1 t1 sh1 t0 vss sg13_lv_nmos w={wsw} l=0.13u
xsw0 t0 sh0 mid vss sg13_lv_nmos w={wsw} l=0.13u

* triode group and bypass
xtri mid vtune b vss sg13_lv_nmos w=12u l={units*1u}
xbyp mid byp b vss sg13_lv_nmos w={wsw} l=0.13u
.ends rmos_drawn

* Replica of the master, 28 units
* The triode group is four of the slave's 12u/7u devices in series, so its threshold follows the
* slave's over temperature (a single 28u device sat 25 to 30 mV off). The master puts the group
* at vtop, one ladder unit above vcm, so it spans vcm as the slave's groups do.
.subckt rmos_replica a b vtune sh0 sh1 sh2 sh3 byp vss
.param units=28
.param lfix={units*26.99u - 0.274u}
.param lstep={units*1.3122u}
.param lcon=0.274u
.param wsw={70u/units}

* fixed poly and trim segments
xfix a t3 vss rppd w=1u l={lfix}
xseg3 t3 t2 vss rppd w=1u l={8*lstep - lcon}
xseg2 t2 t1 vss rppd w=1u l={4*lstep - lcon}
xseg1 t1 t0 vss rppd w=1u l={2*lstep - lcon}
xseg0 t0 mid vss rppd w=1u l={lstep - lcon}

* trim switches
xsw3 t3 sh3 t2 vss sg13_lv_nmos w={wsw} l=0.13u
xsw2 t2 sh2 t1 vss sg13_lv_nmos w={wsw} l=0.13u
xsw1 t1 sh1 t0 vss sg13_lv_nmos w={wsw} l=0.13u
xsw0 t0 sh0 mid vss sg13_lv_nmos w={wsw} l=0.13u

* triode group
xtri1 mid vtune n1 vss sg13_lv_nmos w=12u l=7u
xtri2 n1 vtune n2 vss sg13_lv_nmos w=12u l=7u
xtri3 n2 vtune n3 vss sg13_lv_nmos w=12u l=7u
xtri4 n3 vtune b vss sg13_lv_nmos w=12u l=7u

* bypass of the whole group for the coarse search
xbyp mid byp b vss sg13_lv_nmos w={wsw} l=0.13u

* wire load
cw3 t3 vss 3f
cwm mid vss 3f
.ends rmos_replica

* RQ of the slave, drawn
* Two of the slave's 12u/7u devices in parallel, in series with five in parallel, give 0.7 of a
* 7-unit string's NMOS against the 0.684 that 4.79 units would take. With 4.81 units of poly,
* RQ over a 7-unit string is 0.689 at rho 0.10 to 0.20, as the former single 4.79u device gave at
* the tt lock, so Q stays at 0.7071. Two groups of three with 4.847 units matched there as well
* but left RQ 1 % high per unit at the top of the tune range.
.subckt rmos_q_drawn a b vtune sh0 sh1 sh2 sh3 byp vss
.param units=4.81
.param lfix={units*26.99u - 0.274u}
.param lstep={units*1.3122u}
.param lcon=0.274u
.param wsw={70u/units}

* fixed poly and trim segments
xfix a t3 vss rppd w=1u l={lfix}
xseg3 t3 t2 vss rppd w=1u l={8*lstep - lcon}
xseg2 t2 t1 vss rppd w=1u l={4*lstep - lcon}
xseg1 t1 t0 vss rppd w=1u l={2*lstep - lcon}
xseg0 t0 mid vss rppd w=1u l={lstep - lcon}

* trim switches
xsw3 t3 sh3 t2 vss sg13_lv_nmos w={wsw} l=0.13u
xsw2 t2 sh2 t1 vss sg13_lv_nmos w={wsw} l=0.13u
xsw1 t1 sh1 t0 vss sg13_lv_nmos w={wsw} l=0.13u
xsw0 t0 sh0 mid vss sg13_lv_nmos w={wsw} l=0.13u

* triode groups and bypass
xtri1 mid vtune n vss sg13_lv_nmos w=12u l=7u
xtri2 mid vtune n vss sg13_lv_nmos w=12u l=7u
xtri3 n vtune b vss sg13_lv_nmos w=12u l=7u
xtri4 n vtune b vss sg13_lv_nmos w=12u l=7u
xtri5 n vtune b vss sg13_lv_nmos w=12u l=7u
xtri6 n vtune b vss sg13_lv_nmos w=12u l=7u
xtri7 n vtune b vss sg13_lv_nmos w=12u l=7u
xbyp mid byp b vss sg13_lv_nmos w={wsw} l=0.13u
.ends rmos_q_drawn
