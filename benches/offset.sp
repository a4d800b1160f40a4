offset: detector pair and comparator, input-referred at the 71 mV peak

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

* reset released 1.875 us after the output peak at t0 + 2.5 us, holds frozen 10 us later
* This starts the window midway between an output peak and the next reference
* peak. The preamp is enabled 0.5 us after the freeze, the latch 0.5 us after that,
* and the decision is read just before rst rises again 1 us after the preamp.
* The first run of the bisection starts 20 us (four tone periods) before the window, the
* others at t0 = 0 (see the coupling capacitors below).
.param t0=20u
vrst rst_source 0 pwl(0 {vdd} {t0+4.375u} {vdd} {t0+4.376u} 0 {t0+15.875u} 0 {t0+15.876u} {vdd})
vacq acq_source 0 pwl(0 0 {t0+4.375u} 0 {t0+4.376u} {vdd} {t0+14.375u} {vdd} {t0+14.376u} 0)
vpre pre_source 0 pwl(0 0 {t0+14.875u} 0 {t0+14.876u} {vdd} {t0+15.875u} {vdd} {t0+15.876u} 0)
vlat lat_source 0 pwl(0 0 {t0+15.375u} 0 {t0+15.376u} {vdd} {t0+15.875u} {vdd} {t0+15.876u} 0)
xrst rst rst_source vdd 0 sg13g2_buf_1
xrstb rstb rst_source vdd 0 sg13g2_inv_1
xacq acq acq_source vdd 0 sg13g2_buf_1
xacqb acqb acq_source vdd 0 sg13g2_inv_1
xpre pre pre_source vdd 0 sg13g2_buf_1
xlat lat lat_source vdd 0 sg13g2_buf_1

vdd vdd 0 {vdd}
* bias block for the mirrors and the shared reset level, unused outputs on vdd
ibias 0 ibias 10u
xbias ibias vdd 0 vdd vcm vref vtop vdd vdd vdd vdd vdd vdd ib_out ib_ref ib_cmp vdd level vdd 0 bias

xref tap hold_ref rst rstb acq acqb level ib_ref vdd 0 peak_detector
xout outn_matched hold_out rst rstb acq acqb level ib_out vdd 0 peak_detector
xcmp hold_ref hold_out pre lat decision ib_cmp vdd 0 comparator
xload decision_b decision vdd 0 sg13g2_inv_1

* coupling capacitors charged as in the periodic state
* The operating point charges each coupling capacitor to its input's value at t = 0, and the
* error left on the gate decays with the 5 us of the coupling. Started from the operating point,
* the output detector's gate sat about 57 mV off its periodic level, so the window waited 44 us.
* We hold each gate at its periodic value at t = 0, from the AC response at 200 kHz, and the
* window starts 20 us earlier with the same decisions. The AC response misses the follower's
* large-signal gate charge, so the gate still starts about 1.5 mV off, and a window opened
* 40 us earlier moved every one of the 30 samples by -0.72 to -0.80 mV. The first run of the
* bisection therefore keeps the 20 us before its window. The gates' values 20 us into it, at the
* tone phase of t = 0 in a run with t0 = 0, start every later run, each moved by the AC share of
* its own amplitude change. Over the 30 samples at tt that moved sigma by 0.001 mV and the mean
* by -0.036 mV (no sample by more than 0.10 mV). With eight runs in place of ten the 30 samples
* took 24.7 CPU minutes, where about 64 had been estimated from wall times before.
.param gate_ref=0 gate_out=0
.ic v(xref.gate)={gate_ref} v(xout.gate)={gate_out}

.control
set num_threads=1
save tonep tonen outn xref.gate xout.gate
ac lin 1 200k 200k
let pin_gain = mag(v(tonep)-v(tonen))/2
let out_gain = mag(v(outn))
let ref_amp = 0.1*vecmax(pin_gain)/sqrt(2)
let out_gain = vecmax(out_gain)
let low = ref_amp/out_gain - 0.008
let high = ref_amp/out_gain + 0.008
set ref_amp = $&ref_amp
set out_gain = $&out_gain
set low = $&low
set high = $&high

* gate values at t = 0 for sin on the tone pins and cos at the output
let gate_ref = 0.1*imag(v(xref.gate))
let gate_per_amp = real(v(xout.gate))
set gate_ref = $&gate_ref
set gate_per_amp = $&gate_per_amp

* bisection kept in shell variables, because every tran opens a new plot
* Eight runs narrow the 16 mV range to 0.0625 mV.
* The step is 5 ns, since at 20 ns the peak detection error moved the trip point by
* 2.5 mV. Halving it again moved the held difference by 0.01 mV.
save decision vdd xref.gate xout.gate
set flips = 0
set first = 1
set amp0 = 0
set gate_ref0 = 0
set gate_out0 = 0
repeat 8
  let mid = ($low + $high)/2
  set mid = $&mid
  if $first = 1
    let gate_out = $mid*$gate_per_amp
    set gate_out = $&gate_out
    set start = 20e-6
    set stop = 35.87e-6
    set read = 35.865e-6
    set amp0 = $mid
  else
    let gate_out = $gate_out0 + ($mid - $amp0)*$gate_per_amp
    set gate_out = $&gate_out
    set gate_ref = $gate_ref0
    set start = 0
    set stop = 15.87e-6
    set read = 15.865e-6
  end
  alterparam t0 = $start
  alterparam amp_out = $mid
  alterparam gate_ref = $gate_ref
  alterparam gate_out = $gate_out
  reset
  tran 5n $stop 0 5n
  let finish = time[length(time) - 1]
  if finish < $read
    echo "error: the transient stopped before the read"
    quit 1
  end
  meas tran decision_v find v(decision) at=$read
  if $first = 1
    meas tran gate_ref_t0 find v(xref.gate) at=20u
    meas tran gate_out_t0 find v(xout.gate) at=20u
    set gate_ref0 = $&gate_ref_t0
    set gate_out0 = $&gate_out_t0
    set first = 0
  end
  let level = decision_v - 0.5*v(vdd)[0]
  if level > 0
    set high = $mid
    let count = $flips + 1
    set flips = $&count
  else
    set low = $mid
  end
  destroy all
end

if $flips = 0
  echo "error: the comparator never read high, offset above +8 mV"
  quit 1
end
if $flips = 8
  echo "error: the comparator always read high, offset below -8 mV"
  quit 1
end
let offset_mv = 1000*(($low + $high)/2*$out_gain - $ref_amp)
print offset_mv
.endc
.end
