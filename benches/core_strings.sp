* leewaytune slave_core alone: resistance per unit of every string at code 8

.include ../cells/slave_core.spice
.param vdd=1.2
.param rq_units=4.79
.csparam rq_units={rq_units}

* tune held high in its range, trim at code 8
vdd vdd 0 {vdd}
vvt vtune 0 {0.75*vdd}
vsh0 sh0 0 {vdd}
vsh1 sh1 0 {vdd}
vsh2 sh2 0 {vdd}
vsh3 sh3 0 0

* string inputs driven, outputs held at VCM through their own sources
vsigp sigp 0 dc {vdd/4} ac 1
vsign sign 0 dc {vdd/4} ac 1
vtonep tonep 0 dc {vdd/4} ac 1
vtonen tonen 0 dc {vdd/4} ac 1
vo1p o1p 0 dc {vdd/4} ac 1
vo1n o1n 0 dc {vdd/4} ac 1
vo2p o2p 0 dc {vdd/4} ac 1
vo2n o2n 0 dc {vdd/4} ac 1
vs1p s1p 0 {vdd/4}
vs1n s1n 0 {vdd/4}
vt1p t1p 0 {vdd/4}
vt1n t1n 0 {vdd/4}
vvg1p vg1p 0 {vdd/4}
vvg1n vg1n 0 {vdd/4}
vvg2p vg2p 0 {vdd/4}
vvg2n vg2n 0 {vdd/4}
vf3p f3p 0 {vdd/4}
vf3n f3n 0 {vdd/4}

xdut sigp sign tonep tonen s1p s1n t1p t1n vg1p vg1n o1p o1n vg2p vg2n o2p o2n f3p f3n
+ vtune sh0 sh1 sh2 sh3 0 slave_core

.control
set num_threads=1

* At 10 Hz the integrating capacitors carry 4e-5 of a string's current.
ac lin 1 10 10
let unit = vector(10)
let unit[0] = 1/(7*mag(i(vs1p)))
let unit[1] = 1/(7*mag(i(vs1n)))
let unit[2] = 1/(7*mag(i(vt1p)))
let unit[3] = 1/(7*mag(i(vt1n)))
let unit[4] = 1/(7*mag(i(vf3p)))
let unit[5] = 1/(7*mag(i(vf3n)))
let unit[6] = 1/(7*mag(i(vvg2p)))
let unit[7] = 1/(7*mag(i(vvg2n)))
let unit[8] = 1/(rq_units*mag(i(vvg1p)))
let unit[9] = 1/(rq_units*mag(i(vvg1n)))
print unit
let spread = 100*(vecmax(unit) - vecmin(unit))/mean(unit)
let ru = mean(unit)/1000
echo "unit_spread_pct = $&spread"
echo "unit_kohm = $&ru"
.endc
.end
