* Negative-peak detector: AC-coupled PMOS follower onto a hold capacitor

.subckt peak_detector in hold rst rstb acq acqb level ib vdd vss

* AC coupling to vss
* The gate is biased at vss itself, so both detectors share an exact bias level
* and only the followers' own mismatch reaches the comparator.
xcc in gate cap_cmim w=51.4u l=51.4u
* 4.0 pF against 0.3 pF of follower gate, so the coupling passes 0.93 of the tone
xrb gate vss vss rhigh w=0.5u l=358u
* 1.16 Mohm at 1.62 kohm/sq, tau = 1.16 M x 4.3 pF = 5 us at tt
cg gate vss 5f

* follower
xmf source gate drain level sg13_lv_pmos w=15u l=10u
* weak inversion below 10 nA, WL = 150 um2 for 0.25 mV sigma(dVt)
* The well sits on the shared reset level, a quiet node a little above the hold. With
* the well at vdd the source junction leaked 1.7 nA into the hold at fast_hot while
* acquiring, and the reference, whose last peak comes 1.25 us earlier, read 1 to 3 %
* low. A well on the hold buffer instead moved the trip point with the release phase.

* end-of-acquisition switches
* Outside the window the follower is cut from hold and its drain is opened, so it
* carries no current whatever the input does, and its source sits on the buffer.
* The hold then sees only xa1 and xs2 with the buffer offset across them, and the
* buffer's load does not move with the input's phase.
xa1 hold acq source vss sg13_lv_nmos w=0.15u l=0.5u
* small gate, since its gate tunnelling flows into hold while acquiring (1.8 nA/um2 at
* fast_hot), and L = 0.5 um, since a 0.13 um switch leaked 0.7 nA during the freeze
xa2 source acqb buffer vss sg13_lv_nmos w=0.5u l=0.5u
xa3 drain acq vss vss sg13_lv_nmos w=1u l=0.13u
csource source vss 2f
cdrain drain vss 2f

* hold capacitor
xch hold vss cap_cmim w=36.3u l=36.3u
* 2.0 pF, 20 pA gives the 0.05 mV per 5 us droop budget
chold hold vss 10f

* T-switch reset
* While reset, hold is pulled to the shared level, which sits a little above its settled
* value, and the buffer copies hold. While released the middle node sits on the buffer,
* so xs2 sees only the buffer offset.
xs1 level rst middle vss sg13_lv_nmos w=0.5u l=1u
xs2 middle rst hold vss sg13_lv_nmos w=0.5u l=1u
* long L and small drains, 0.1 pA off at fast_hot with a few mV across
xsm middle rstb buffer vss sg13_lv_nmos w=0.5u l=0.5u
* No switch with its gate at vdd may touch hold. Gate tunnelling of a 0.5 um x 0.5 um
* switch from hold to the buffer input put 0.45 nA into hold at fast_hot.

* bias mirror
xmib ib ib vdd vdd sg13_lv_pmos w=5u l=2u
* diode for the 5 uA sunk by the bias block, 1 uA/um strong inversion
xmtail tail ib vdd vdd sg13_lv_pmos w=1u l=2u
* 1 uA buffer tail

* hold buffer, unity-gain 5T OTA
xmp1 diode hold tail tail sg13_lv_pmos w=4u l=1u
* gm/ID 22 at 0.5 uA, PMOS inputs for the 0.08 to 0.45 V range, body at the tail for headroom at slow_cold
xmp2 buffer buffer tail tail sg13_lv_pmos w=4u l=1u
xmn1 diode diode vss vss sg13_lv_nmos w=4u l=2u
* weak-inversion mirror, so the output still works at the 0.08 V hold of fast_hot
xmn2 buffer diode vss vss sg13_lv_nmos w=4u l=2u
cbuf buffer vss 20f
* dominant pole of the buffer loop

.ends peak_detector
