* Negative-peak detector: AC-coupled PMOS follower onto a hold capacitor

.subckt peak_detector in hold rst rstb ib vdd vss

* AC coupling to vss
* The gate is biased at vss itself, so both detectors share an exact bias level
* and only the followers' own mismatch reaches the comparator.
xcc in gate cap_cmim w=51.4u l=51.4u
* 4.0 pF against 0.3 pF of follower gate, so the coupling passes 0.93 of the tone
xrb gate vss vss rhigh w=0.5u l=358u
* 1.16 Mohm at 1.62 kohm/sq, tau = 1.16 M x 4.3 pF = 5 us at tt
cg gate vss 5f

* follower
xmf hold gate vss buffer sg13_lv_pmos w=15u l=10u
* weak inversion below 10 nA, WL = 150 um2 for 0.25 mV sigma(dVt)
* The well is driven by the hold buffer. With the well at vdd the source junction
* leaked 1.7 nA into hold at fast_hot (0.11 nA per um of width), 85 times the budget.

* hold capacitor
xch hold vss cap_cmim w=36.3u l=36.3u
* 2.0 pF, 20 pA gives the 0.05 mV per 5 us droop budget
chold hold vss 10f

* T-switch reset
* While reset, the buffer copies a fixed level a little above the settled hold
* and drives hold through xs1. While released it copies hold itself, so xs1
* sees only the buffer offset. A fixed level moves both detectors' holds by the
* same step after release, so the follower's gate-source coupling kicks both
* gates alike.
xs1 hold rst buffer vss sg13_lv_nmos w=0.5u l=1u
* long L and small drains, 0.1 pA off at fast_hot with a few mV across
xsh hold rstb bufin vss sg13_lv_nmos w=0.5u l=0.5u
xsr level rst bufin vss sg13_lv_nmos w=0.5u l=0.5u
cbufin bufin vss 2f

* reset level
xmrep level vss vss level sg13_lv_pmos w=10u l=10u
* same L and well bias as the follower, 10 nA/um, so the level sits about 0.12 V above
* the settled hold at every corner
xmpull level ib vdd vdd sg13_lv_pmos w=0.5u l=10u
* 1/50 of the diode, 0.1 uA

* bias mirror
xmib ib ib vdd vdd sg13_lv_pmos w=5u l=2u
* diode for the 5 uA sunk by the bias block, 1 uA/um strong inversion
xmtail tail ib vdd vdd sg13_lv_pmos w=1u l=2u
* 1 uA buffer tail

* hold buffer, unity-gain 5T OTA
xmp1 diode bufin tail tail sg13_lv_pmos w=4u l=1u
* gm/ID 22 at 0.5 uA, PMOS inputs for the 0.08 to 0.45 V range, body at the tail for headroom at slow_cold
xmp2 buffer buffer tail tail sg13_lv_pmos w=4u l=1u
xmn1 diode diode vss vss sg13_lv_nmos w=4u l=2u
* weak-inversion mirror, so the output still works at the 0.08 V hold of fast_hot
xmn2 buffer diode vss vss sg13_lv_nmos w=4u l=2u
cbuf buffer vss 20f
* dominant pole of the buffer loop, with the follower's well

.ends peak_detector
