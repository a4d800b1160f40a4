* leewaytune slave op-amp stability, differential and common-mode loop gain in the biquad

.include ../cells/rmos.spice
.include ../cells/slave_core.spice
.param vdd=1.2

* KLU: the extracted core's couplings made each AC sweep about 40 times slower with the
* default solver, for the same response within a few ppm.
.options klu

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vdd/4}
rcm vcmsrc vcm 10k
vcm1 vcm1s 0 dc {vdd/4} ac 0
rcm1 vcm1s vcm1 10k
vcm2 vcm2s 0 dc {vdd/4} ac 0
rcm2 vcm2s vcm2 10k
ib1 ib1 0 5u
ib2 ib2 0 5u

* source, 1 kOhm a side, tone port idle at VCM
vsp insp 0 dc {vdd/4} ac 0
vsn insn 0 dc {vdd/4} ac 0
rsp insp sigp 1k
rsn insn sign 1k
rtp vcm tonep 1k
rtn vcm tonen 1k

* tune voltage and trim lines, set by the search below
vvt vtune 0 0.7
vsh0 sh0 0 {vdd}
vsh1 sh1 0 {vdd}
vsh2 sh2 0 {vdd}
vsh3 sh3 0 0
vmux mux 0 0
vmuxb muxb 0 {vdd}

* biquad as in cells/biquad.spice, with a break at each op-amp output
xcore sigp sign tonep tonen s1p s1n t1p t1n vg1p vg1n o1p o1n vg2p vg2n outp outn f3p f3n
+ vtune sh0 sh1 sh2 sh3 0 slave_core
xmsp s1p muxb vg1p 0 sg13_lv_nmos w=10u l=0.13u ng=2
xmsn s1n muxb vg1n 0 sg13_lv_nmos w=10u l=0.13u ng=2
xmtp t1p mux vg1p 0 sg13_lv_nmos w=10u l=0.13u ng=2
xmtn t1n mux vg1n 0 sg13_lv_nmos w=10u l=0.13u ng=2
xmdp f3p vdd vg1p 0 sg13_lv_nmos w=10u l=0.13u ng=2
xmdn f3n vdd vg1n 0 sg13_lv_nmos w=10u l=0.13u ng=2
xoa1 vg1p vg1n a1p a1n vcm1 ib1 vdd 0 opamp_fd
xoa2 vg2p vg2n a2p a2n vcm2 ib2 vdd 0 opamp_fd

* Tian's injection, a voltage source in series with each output and a current into its far side
vi1p o1p a1p dc 0 ac 0
vi1n o1n a1n dc 0 ac 0
ii1p 0 o1p dc 0 ac 0
ii1n 0 o1n dc 0 ac 0
vi2p outp a2p dc 0 ac 0
vi2n outn a2n dc 0 ac 0
ii2p 0 outp dc 0 ac 0
ii2n 0 outn dc 0 ac 0

* sampling load
cop outp 0 2p
con outn 0 2p

* trim reference string and MIM, for the trim rule
vrp rpa rpb dc 0 ac 1
vrb rpb 0 {vdd/4}
xrp rpa rpb vtune vdd vdd vdd 0 vdd 0 rmos units=7
vcp cpa 0 dc 0 ac 1
xcp0 cpa 0 cap_cmim w=25.77u l=25.77u
xcp1 cpa 0 cap_cmim w=25.77u l=25.77u
xcp2 cpa 0 cap_cmim w=25.77u l=25.77u
xcp3 cpa 0 cap_cmim w=25.77u l=25.77u
xcp4 cpa 0 cap_cmim w=25.77u l=25.77u
xcp5 cpa 0 cap_cmim w=25.77u l=25.77u
xcp6 cpa 0 cap_cmim w=25.77u l=25.77u
xcp7 cpa 0 cap_cmim w=25.77u l=25.77u
xcp8 cpa 0 cap_cmim w=25.77u l=25.77u
xcp9 cpa 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"

* trim by the logic's rule: nearest step to poly = 0.85 of the target at this corner
ac lin 1 1k 1k
let rp8 = 1/mag(i(vrp))
let c10 = mag(i(vcp))/(2*pi*1k)
let rtarget = 1/(2*pi*200k*c10)
let code = floor((0.85*rtarget/rp8 - 0.72)/0.035 + 0.5)
if code > 15
  let code = 15
end
if code < 0
  let code = 0
end
let bit3 = floor(code/8)
let bit2 = floor((code - 8*bit3)/4)
let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
let s0 = $vddv*(1 - bit0)
let s1 = $vddv*(1 - bit1)
let s2 = $vddv*(1 - bit2)
let s3 = $vddv*(1 - bit3)
alter vsh0 dc = $&s0
alter vsh1 dc = $&s1
alter vsh2 dc = $&s2
alter vsh3 dc = $&s3
set trimcode = "$&code"
print code

* vtune for a 200 kHz corner, bisection
* Each step needs only the side of 200 kHz that the corner is on, so it reads the gain at 1 kHz and
* at 200 kHz (ngspice gives one point for 'ac lin 2', so three are asked for): below the -3 dB
* level at 200 kHz means the corner lies lower. The check after the search sweeps in full.
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = -0.5
set lo = 0.4
set hi = "$vddv"
repeat 13
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alter vvt dc = $&mid
  ac lin 3 1k 200k
  let hdb = db(v(outp) - v(outn))
  let g0 = hdb[0]
  let g200 = hdb[2]
  if g0 < -60
    echo "error: the tune search read no DC gain"
    quit 1
  end
  if g200 < g0 - 3.0103
    set lo = "$midv"
  else
    set hi = "$midv"
  end
end
let vt = ($lo + $hi)/2
alter vvt dc = $&vt
print vt

* A search whose range does not reach the corner ends at one end of it, so the corner is checked.
ac dec 40 1k 2meg
let hdb = db(v(outp) - v(outn))
let g0 = 1e9
let f3 = -1
meas ac g0 find hdb at=1k
let lim = g0 - 3.0103
meas ac f3 when hdb=lim
if g0 > 1e8
  echo "error: the tuned slave has no DC gain reading"
  quit 1
end
if abs(f3 - 200k) > 200
  echo "error: the tune search ended away from 200 kHz"
  quit 1
end
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* Differential loop gain by Tian's method at the outputs, T = (Tv Ti - 1)/(Tv + Ti + 2).
* The CMFB senses the outputs inside the op-amp, so its loop is taken from the response
* to the op-amp's own vcm pin instead: vcm enters the CMFB pairs exactly where the output
* common mode does, so H = T/(1 + T) and T = H/(1 - H).
foreach op 1 2
  alter @vi{$op}n[acphase] = 180
  alter @ii{$op}n[acphase] = 180
  alter @vi{$op}p[acmag] = 1
  alter @vi{$op}n[acmag] = 1
  ac dec 40 10k 1g
  if $op = 1
    let tv = -(v(a1p) - v(a1n))/(v(o1p) - v(o1n))
  else
    let tv = -(v(a2p) - v(a2n))/(v(outp) - v(outn))
  end
  set vplot = $curplot
  alter @vi{$op}p[acmag] = 0
  alter @vi{$op}n[acmag] = 0
  alter @ii{$op}p[acmag] = 1
  alter @ii{$op}n[acmag] = 1
  ac dec 40 10k 1g
  let ix = (i(vi{$op}p) - i(vi{$op}n))/2
  let ti = ix/(1 - ix)
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  let ph = 1e9
  meas ac fu when tdb=0
  meas ac ph find tph at=fu
  meas ac a0 find tdb at=10k
  if fu < 0
    echo "error: the loop gain never crosses 0 dB"
    quit 1
  end
  if ph > 1e8
    echo "error: no loop phase at the crossover"
    quit 1
  end
  let pm = 180 + ph
  set pmdm{$op} = "$&pm"
  alter @ii{$op}p[acmag] = 0
  alter @ii{$op}n[acmag] = 0
  alter @vi{$op}n[acphase] = 0
  alter @ii{$op}n[acphase] = 0

  alter @vcm{$op}[acmag] = 1
  ac dec 40 10k 1g
  if $op = 1
    let h = (v(a1p) + v(a1n))/(2*v(vcm1))
  else
    let h = (v(a2p) + v(a2n))/(2*v(vcm2))
  end
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  let ph = 1e9
  meas ac fu when tdb=0
  meas ac ph find tph at=fu
  meas ac a0 find tdb at=10k
  if fu < 0
    echo "error: the loop gain never crosses 0 dB"
    quit 1
  end
  if ph > 1e8
    echo "error: no loop phase at the crossover"
    quit 1
  end
  let pm = 180 + ph
  set pmcm{$op} = "$&pm"
  alter @vcm{$op}[acmag] = 0
end

echo "pm_opamp1_deg = $pmdm1"
echo "pm_opamp2_deg = $pmdm2"
echo "pm_cmfb1_deg = $pmcm1"
echo "pm_cmfb2_deg = $pmcm2"
.endc
.end
