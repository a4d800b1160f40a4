* Tow-Thomas resistors and integrating capacitors of the slave, both sides
.include rmos.spice
.subckt slave_core sigp sign tonep tonen s1p s1n t1p t1n vg1p vg1n o1p o1n vg2p vg2n o2p o2n f3p f3n vtune sh0 sh1 sh2 sh3 vss

* R1 from the signal, one string a side
xr1sp sigp s1p vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7
xr1sn sign s1n vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7

* R1 from the tone
xr1tp tonep t1p vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7
xr1tn tonen t1n vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7

* RQ, damping of the first integrator
* Q is RQ/R, but the op-amps' phase lag lifts it by 3.6 to 4.4 % over the corners, so RQ is 4.79
* units instead of 5 for a fitted Q of 0.7071. Its triode devices are the slave's 12u/7u unit.
xrqp o1n vg1p vtune sh0 sh1 sh2 sh3 vss vss rmos_q_drawn
xrqn o1p vg1n vtune sh0 sh1 sh2 sh3 vss vss rmos_q_drawn

* R2 into the second integrator
xr2p o1p vg2p vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7
xr2n o1n vg2n vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7

* R3 back to the first integrator, crossed
xr3p o2n f3p vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7
xr3n o2p f3n vtune sh0 sh1 sh2 sh3 vss vss rmos_drawn units=7

* 10 pF a side as ten 1 pF units, bottom plate on the op-amp output
xc1p0 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p1 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p2 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p3 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p4 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p5 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p6 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p7 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p8 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1p9 vg1p o1n cap_cmim w=25.77u l=25.77u
xc1n0 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n1 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n2 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n3 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n4 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n5 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n6 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n7 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n8 vg1n o1p cap_cmim w=25.77u l=25.77u
xc1n9 vg1n o1p cap_cmim w=25.77u l=25.77u
xc2p0 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p1 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p2 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p3 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p4 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p5 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p6 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p7 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p8 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2p9 vg2p o2n cap_cmim w=25.77u l=25.77u
xc2n0 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n1 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n2 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n3 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n4 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n5 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n6 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n7 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n8 vg2n o2p cap_cmim w=25.77u l=25.77u
xc2n9 vg2n o2p cap_cmim w=25.77u l=25.77u

.ends slave_core
