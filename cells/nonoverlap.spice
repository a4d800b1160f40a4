* leewaytune two-phase non-overlapping clock
.subckt nonoverlap clk p1 p1b p2 p2b ps vdd vss

* input buffer
xbin clkd clk vdd vss sg13g2_buf_2
xinv clkb clkd vdd vss sg13g2_inv_2

* cross-coupled NOR pair
xn1 n1 clkb d2 vdd vss sg13g2_nor2_1
xn2 n2 clkd d1 vdd vss sg13g2_nor2_1

* delay legs
* Each leg is an RC of 28 kOhm and 0.25 pF (about 5 ns to the switching point), which with the
* gates makes the gap and the sample pulse. The ramp only meets inverters of our own, each
* with a capacitor on its output, and the second one hands the standard cells a sharp edge.
* Fed straight into a standard-cell buffer, whose inner node has no capacitor, the ramp
* stopped the slow_cold transient with a time step too small. A chain of six kit delay
* cells instead stopped the master bench at fast_cold and slow_hot.
xr1 n1 b1 vss rppd w=0.5u l=53u
xc1 b1 vss cap_cmim w=12.9u l=12.9u
xsn1 s1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 s1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
cs1 s1 vss 10f
xtn1 d1 s1 vss vss sg13_lv_nmos w=1u l=0.13u
xtp1 d1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u
cd1 d1 vss 5f
xr2 n2 b2 vss rppd w=0.5u l=53u
xc2 b2 vss cap_cmim w=12.9u l=12.9u
xsn2 s2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp2 s2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
cs2 s2 vss 10f
xtn2 d2 s2 vss vss sg13_lv_nmos w=1u l=0.13u
xtp2 d2 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u
cd2 d2 vss 5f

* output drivers
* Each phase drives about twenty switch gates in the master and bank.
xo1 p1 d1 vdd vss sg13g2_buf_4
xo1b p1b d1 vdd vss sg13g2_inv_4
xo2 p2 d2 vdd vss sg13g2_buf_4
xo2b p2b d2 vdd vss sg13g2_inv_4
* sample pulse
* ps is high from the rise of n2 to the rise of d2, inside the gap after p1, so the master samples
* its integrator just after the charge transfer while every switched-capacitor switch is open.
xps ps n2 p2b vdd vss sg13g2_and2_1

cw1 p1 vss 10f
cw2 p2 vss 10f
cw3 p1b vss 10f
cw4 p2b vss 10f
.ends nonoverlap
