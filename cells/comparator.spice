* Clocked comparator: resistively loaded PMOS preamp, StrongARM latch, NOR set-reset latch

.subckt comparator inp inn pre lat out ib vdd vss

* bias mirror
xmib ib ib vdd vdd sg13_lv_pmos w=20u l=2u
* diode for the 5 uA sunk by the bias block, 0.25 uA/um
xmtail tail ib vdd vdd sg13_lv_pmos w=20u l=2u
* 5 uA tail, wide so it keeps 0.15 V at slow_cold with a 0.41 V input

* preamp, gain about 9 at tt, on only while pre is high
* While pre is low the tail is held at vss, so the pair is off and its gate
* capacitance sees fixed nodes only. A running pair lets the hold that falls
* first pull the other down through the shared tail, which shifted the decision
* by 7 mV at the hold with the output path lagging 90 degrees.
xmclamp tail preb vss vss sg13_lv_nmos w=2u l=0.13u
xm1 an inp tail vdd sg13_lv_pmos w=60u l=5u
xm2 ap inn tail vdd sg13_lv_pmos w=60u l=5u
* gm/ID 25 at 2.5 uA, WL = 300 um2 for 0.18 mV sigma(dVt)
* The wells stay at vdd. With them on the tail, the gate-to-well capacitance
* dragged both holds up with the tail at slow_cold, and the pair never turned on.
xrlp ap vss vss rppd w=1u l=784u
xrln an vss vss rppd w=1u l=784u
* 200 kohm at 255 ohm/sq, drains near 0.5 V, 0.05 % sigma over 780 um2
ctail tail vss 20f
cap ap vss 10f
can an vss 10f

* clocks
* The latch clock comes from the logic half a clock after pre, so the latch fires on
* a settled preamp and no slow edge reaches a standard cell.
xpreb preb pre vdd vss sg13g2_inv_1
xlat clkd lat vdd vss sg13g2_buf_2

* StrongARM latch, reset while clkd is low
xmt common clkd vss vss sg13_lv_nmos w=8u l=0.13u
xmi1 x1 ap common vss sg13_lv_nmos w=24u l=1u
xmi2 x2 an common vss sg13_lv_nmos w=24u l=1u
* WL = 24 um2, about 1.1 mV sigma(dVt) before the preamp gain. At 4 um2 the pair gave
* over half of the offset at the output amplitude.
xmn1 op om x1 vss sg13_lv_nmos w=8u l=1u
xmn2 om op x2 vss sg13_lv_nmos w=8u l=1u
xmp1 op om vdd vdd sg13_lv_pmos w=4u l=0.5u
xmp2 om op vdd vdd sg13_lv_pmos w=4u l=0.5u
* long cross-coupled pairs for matching, since the latch has half a clock to decide
xmr1 op clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr2 om clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr3 x1 clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr4 x2 clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr5 common clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
* Every latch node is tied to vdd during reset. The common node had no DC path
* there and floated below the inputs.
* wiring on the latch nodes
* Without it op and om rang from one time step to the next at the clock edge and
* the transient stopped with a time step too small.
cop op vss 5f
com om vss 5f
cx1 x1 vss 5f
cx2 x2 vss 5f
ccommon common vss 5f

* set-reset latch holds the decision through the reset phase
* An inverter on each latch node keeps the set-reset latch's state off op and om.
* A NAND latch read directly loaded op and om by an amount that followed the last
* decision, which moved the threshold by 0.45 mV either way.
xiop opb op vdd vss sg13g2_inv_1
xiom omb om vdd vss sg13g2_inv_1
xnq q omb qb vdd vss sg13g2_nor2_1
xnqb qb opb q vdd vss sg13g2_nor2_1
xbuf out q vdd vss sg13g2_buf_1
xdummy spare qb vdd vss sg13g2_buf_1
* balances the load on the two latch nodes
.ends comparator
