* leewaytune master: integrator loop gain in the transfer phase, then a bank-code step
.include ../cells/rmos.spice
.include ../cells/master.spice

.param vdd=1.2

* bias and references
vsupply vdd 0 {vdd}
iref 0 ibias 10u
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb vdd vcm vref vtop ibloop ibspare ibint ibfol ibbt ibbr iblloopr ibpdr ibcmp ibaux vdd 0 bias
rload1 vdd ibpdr 20k
rload2 vdd ibcmp 20k
rload3 vdd ibaux 20k
rload4 vdd ibspare 20k

* integrator loop in the transfer phase
* The bank and the replica load the virtual ground as in p1. The replica's far end goes to the
* buffered vref, an AC ground like vtop, so no DC current needs a path round the integrator.
* The op-amp output is broken by a 0 V source that carries the AC drive.
xlbr vref lref lref iblloopr vdd 0 opamp_int
xloa lref lvg loa ibloop vdd 0 opamp_int
vbreak lout loa dc 0 ac 1
xlcint lvg lout cap_cmim w=36.45u l=36.45u
xlrep lref lvg ltune vdd vdd vdd 0 0 0 rmos units=28
vltune ltune 0 0.75
xlbank lref lvg 0 0 0 0 vdd 0 0 0 cap_bank
xlhold lout 0 cap_cmim w=18.2u l=18.2u
* 10 MOhm sets the output near its lock level at DC, with its pole far below crossover.
rfb lout lmid 10meg
vlevel lmid lvg 0.4

* whole master for the code step
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
vrstb rstb 0 pwl(0 0 5.5u 0 5.502u {vdd})
vlock lock 0 pwl(0 0 6.5u 0 6.502u {vdd})
vsh3 sh3 0 0
vsh2 sh2 0 {vdd}
vsh1 sh1 0 {vdd}
vsh0 sh0 0 {vdd}
vbyp byp 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 pwl(0 0 40.5u 0 40.502u {vdd})
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
vcref cref 0 0
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr intout vdd 0 master
* the slave's triode gates
cgates vtune 0 10p

.control
ac dec 50 1k 1g
let loop = -v(loa)/v(lout)
let loop_mag = mag(loop)
meas ac crossover when loop_mag=1 fall=1
let phase_deg = 180/pi*cph(loop)
meas ac phase_at find phase_deg at=crossover
let pm_deg = 180 + phase_at
print pm_deg
tran 10n 80u
meas tran before avg v(vtune) from=35u to=40u
meas tran after avg v(vtune) from=75u to=80u
meas tran peak max v(vtune) from=40.5u to=80u
let overshoot_pct = 100 * (peak - after) / (after - before)
print overshoot_pct
.endc
.end
