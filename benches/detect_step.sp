detect_step: one fine step of the detectors and comparator, output 3 mV above and below the reference

* The detectors hold negative peaks, so the output detector follows outn and the
* divider is turned round (p on tonen) to put its tap in phase with tonen. The
* comparator then reads high when the output amplitude exceeds the reference.

.param vcm={vdd/4}
.param amp_out=0.071

* tone through 1 kohm per side, divider across the pins
vtonep tonep_source 0 dc {vcm} sin({vcm} 0.1 200k 0 0 0) ac 1
vtonen tonen_source 0 dc {vcm} sin({vcm} 0.1 200k 0 0 180) ac 1 180
rtonep tonep_source tonep 1k
rtonen tonen_source tonen 1k
xdivider tonen tonep tap outn outn_matched 0 divider

* output path, lagging the tone by 90 degrees, into 2 pF
vout out_source 0 dc {vcm+amp_out} sin({vcm} {amp_out} 200k 0 0 90) ac 1
rout out_source outn 1k
cload outn 0 2p

* reset released 1.875 us after the output peak at 42.5 us, holds frozen 10 us later
* This starts the window midway between an output peak and the next reference
* peak. The preamp is enabled 0.5 us after the freeze, the latch 0.5 us after that,
* and the decision is read just before rst rises again 1 us after the preamp.
vrst rst_source 0 pwl(0 {vdd} 44.375u {vdd} 44.376u 0 55.875u 0 55.876u {vdd})
vacq acq_source 0 pwl(0 0 44.375u 0 44.376u {vdd} 54.375u {vdd} 54.376u 0)
vpre pre_source 0 pwl(0 0 54.875u 0 54.876u {vdd} 55.875u {vdd} 55.876u 0)
vlat lat_source 0 pwl(0 0 55.375u 0 55.376u {vdd} 55.875u {vdd} 55.876u 0)
xrst rst rst_source vdd 0 sg13g2_buf_1
xrstb rstb rst_source vdd 0 sg13g2_inv_1
xacq acq acq_source vdd 0 sg13g2_buf_1
xacqb acqb acq_source vdd 0 sg13g2_inv_1
xpre pre pre_source vdd 0 sg13g2_buf_1
xlat lat lat_source vdd 0 sg13g2_buf_1

vdd vdd 0 {vdd}
* bias block for the mirrors and the shared reset level, unused outputs on vdd
ibias 0 ibias 10u
xbias ibias vdd_blocks 0 vdd_blocks vcm vref vtop vdd_blocks vdd_blocks vdd_blocks vdd_blocks vdd_blocks vdd_blocks ib_out ib_ref ib_cmp vdd_blocks level vdd_blocks 0 bias

xref tap hold_ref rst rstb acq acqb level ib_ref vdd_blocks 0 peak_detector
xout outn_matched hold_out rst rstb acq acqb level ib_out vdd_blocks 0 peak_detector
xcmp hold_ref hold_out pre lat decision ib_cmp vdd_blocks 0 comparator
xload decision_b decision vdd 0 sg13g2_inv_1

* supply current of the detection blocks and the bias block
vmeasure vdd vdd_blocks 0

.control
set num_threads=1
save tonep tonen outn
ac lin 1 200k 200k
let ref_amp = 0.1*vecmax(mag(v(tonep)-v(tonen))/2)/sqrt(2)
let out_gain = vecmax(mag(v(outn)))
let amp = (ref_amp + 0.003)/out_gain
set plus = $&amp
let amp = (ref_amp - 0.003)/out_gain
set minus = $&amp

save decision hold_ref hold_out pre lat vdd i(vmeasure) xcmp.op
alterparam amp_out = $plus
reset
tran 5n 55.87u 0 5n
meas tran hold_ref_mv find v(hold_ref) at=54.85u
meas tran hold_out_mv find v(hold_out) at=54.85u
meas tran decision_plus find v(decision) at=55.865u
meas tran t_decide when v(xcmp.op)=0.6 fall=1 from=55.375u
meas tran idle_ua avg i(vmeasure) from=50u to=54u
* latch decision, timed from the latch clock's edge at 55.375 us
let decision_ns = (t_decide - 55.375e-6)*1e9
let hold_difference_mv = 1000*(hold_ref_mv - hold_out_mv)
print decision_plus decision_ns hold_difference_mv idle_ua
destroy all

alterparam amp_out = $minus
reset
tran 5n 55.87u 0 5n
meas tran hold_ref_mv find v(hold_ref) at=54.85u
meas tran hold_out_mv find v(hold_out) at=54.85u
meas tran decision_minus find v(decision) at=55.865u
let hold_difference_mv = 1000*(hold_ref_mv - hold_out_mv)
print decision_minus hold_difference_mv
.endc
.end
