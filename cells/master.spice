* leewaytune master: replica string against a switched-capacitor resistor
.subckt master vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ib ibf ibt ibr hold href vdd vss

* reference buffers
* The bank takes 0.3 pC from vtop at every p2. From the ladder's 22 kOhm that dip averages 7 mV, which
* the replica sees and the sampled bank does not, so the master came out 7 % off. Two-stage followers
* hold both references within microvolts on average. Their second pole sits above the crossover
* with the bank on the output, so the bank's kick settles within its phase.
xbt vtop vtopb vtopb ibt vdd vss opamp_ref
xbr vref vrefb vrefb ibr vdd vss opamp_ref
xcdt vtopb vss cap_cmim w=40u l=40u  $ 2.4 pF, 54 mV kick recovered within p1
xcdr vrefb vss cap_cmim w=40u l=40u

* replica, 28 Ru from vtop into the virtual ground
* The NMOS group sits at the vtop end, so its gate current (0.2 nA at -40 degC, 1.3 nA at 125 degC
* at tt) goes into the buffered vtop. At the vg end it was counted as replica current, and the
* master ran 0.4 % fast at 125 degC against 0.04 % at -40 degC.
xrep vg vtopb vtune sh0 sh1 sh2 sh3 byp vss rmos_replica

* switched-capacitor resistor
* Left plate goes vtop then vref, right plate vref then vg, so each clock takes Csc (vtop - vref)
* out of vg against the replica's current and the plate strays see no charge transfer. The transfer
* is in p1, so after an integrator reset on a rising clock edge the first packet comes before the
* replica's ramp and the integrator output stays above vref.
xsl1 left p2 vtopb vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 1.5 kOhm, 6 ns with 3.7 pF
xsl2 left p1 vrefb vss sg13_lv_nmos w=1u l=0.13u ng=1
xsr1 right p2 vrefb vss sg13_lv_nmos w=1u l=0.13u ng=1
xsr2 right p1 vg vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 0.6 fC injected, 0.2 % of a packet
xbank left right b0 b1 b2 b3 b4 half cref vss cap_bank

* integrator
xoa vri vg intout ib vdd vss opamp_int

* ramp compensation
* The op-amp needs slope / GBW at vg to keep the output ramping with the replica's current, and the
* packet takes that error along as p1 opens (2 % at slow_hot, code 27). A high-pass from the output
* lowers the op-amp's reference by the same amount during the ramp, so vg meets vrefb at the end of
* p1. It passes no DC, so vg keeps its average.
xcd intout vri cap_cmim w=5.5u l=5.5u  $ 46 fF
xrd vri vrefb vss rppd w=0.5u l=295u  $ 151 kOhm, 6.9 ns with xcd
xcg vri vss cap_cmim w=14.1u l=14.1u  $ 0.3 pF, so the output reaches the reference at an eighth only
xcint vg intout cap_cmim w=36.45u l=36.45u  $ 2 pF, 0.17 V sawtooth; at 1 pF the sampled loop oscillated
xrn intout rst vg vss sg13_lv_nmos w=1u l=0.13u ng=1
xrp intout rstb vg vdd sg13_lv_pmos w=2u l=0.13u ng=1
cwvg vg vss 10f

* coarse integrating capacitor
* The op-amp needs about 2 mV at vg to keep the output ramping with the replica's current, and
* the packet takes that error along when p1 opens, 2.3 % at 2 pF. The coarse search therefore
* integrates on 8 pF. In lock the extra capacitor is shorted at vg and the loop gain is unchanged.
xcx vg cx cap_cmim w=63.2u l=63.2u  $ 6 pF
xcxo cx byp intout vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 1.5 kOhm, 9 ns with 6 pF
xcxs cx bypb vg vss sg13_lv_nmos w=1u l=0.13u ng=1
xcxi bypb byp vdd vss sg13g2_inv_1
cwcx cx vss 10f

* sample and hold
* The integrator carries a 0.17 V sawtooth, so it is sampled once a clock in the gap after the
* transfer, and the hold node never sees the ramp.
* The reset samples too, so the hold and vtune start from the integrator's reset level and never
* float at power-up.
xsand samp ps lock rst vdd vss sg13g2_a21o_1
xsinv sampb samp vdd vss sg13g2_inv_1
xhn intout samp hold vss sg13_lv_nmos w=2u l=0.13u ng=1
xhp intout sampb hold vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ 1 kOhm, settles 0.5 pF in the 5 ns pulse
xch hold vss cap_cmim w=18.2u l=18.2u  $ 0.5 pF
cwsamp samp vss 5f
cwsampb sampb vss 5f
cwhold hold vss 20f  $ run to the aux comparator's input mux

* reset-level hold
* The aux comparator reads the hold against a copy of the integrator's reset level, taken onto the
* same capacitor. The preamp's turn-on kick is then common to both inputs, where against the stiff
* vref it moved the hold alone, and the integrator's offset cancels. The reset level sits near
* vref, so an NMOS alone passes it; a PMOS beside it leaked from its n-well into href, which stays
* frozen for the 9 us of a coarse decision (+2.6 mV at fast_hot with the mux's share removed).
xrhn intout rst href vss sg13_lv_nmos w=2u l=0.13u ng=1
xcrh href vss cap_cmim w=18.2u l=18.2u  $ 0.5 pF, as the hold
xrhd vss href vss vss sg13_lv_nmos w=4u l=1u ng=1  $ gate load of the follower's input, as on the hold
cwhref href vss 20f

* tune buffer
* A unity follower keeps the 24 pF of gates off the hold node, so the integrator runs at the vtune
* level (0.6 to 0.95 V) with its 0.17 V sawtooth below. Its offset is inside the loop.
* With 6u loads the NMOS pair's drains sat 0.58 V below the hold at slow_hot, so vtune stopped at
* 0.91 V whatever the hold did.
xfd ibf ibf vdd vdd sg13_lv_pmos w=15u l=1u ng=3  $ 5 uA diode, 0.33 uA/um
xfm ntl ibf vdd vdd sg13_lv_pmos w=30u l=1u ng=6  $ 10 uA, so vtune slews 0.8 V/us
xfn ntl ntl vss vss sg13_lv_nmos w=6u l=2u ng=2  $ gm/ID 12 at 10 uA
xft tail ntl vss vss sg13_lv_nmos w=6u l=2u ng=2
xf1 fo1 hold tail vss sg13_lv_nmos w=4u l=1u ng=1  $ gm/ID 15 at 5 uA, input from 0.6 V up
xf2 vfol vfol tail vss sg13_lv_nmos w=4u l=1u ng=1
xf3 fo1 fo1 vdd vdd sg13_lv_pmos w=24u l=1u ng=4  $ low |VGS| keeps xf1 saturated up to 1.0 V at 1.08 V, 125 degC
xf4 vfol fo1 vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* tune low-pass
* With the replica's NMOS at vg, its gate charge moved the integrator back by up to 0.95 of every
* vtune step in the same clock, and 100 kOhm (2.7 us) here damped the half-clock ringing. At the
* vtop end the group puts 0.16 to 0.19 pF into vg (AC of the replica), and the 2.7 us lag instead
* made the loop overshoot 24.7 % one trim low at fast_cold. 20 kOhm keeps some filtering of the
* buffer's steps with a lag well inside a clock.
xrv vfol vtune vss rppd w=0.5u l=39.2u  $ 20 kOhm, 0.54 us with 27 pF
xcv vtune vss cap_cmim w=45u l=45u  $ 3 pF beside about 24 pF of triode gates
cwfol vfol vss 10f
.ends master
