* leewaytune slave output noise, 1 kHz to 1 MHz, vtune held at the 200 kHz corner

.include ../cells/rmos.spice
.include ../cells/biquad.spice
.param vdd=1.2

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vdd/4}
rcm vcmsrc vcm 10k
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

* filter and sampling load
xdut sigp sign tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm ib1 ib2 vdd 0 biquad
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

* KLU makes the operating points and AC sweeps of the tune search about 20 times faster, but
* ngspice runs no .noise with it ('not (yet) supported with option KLU'), so the control section
* turns the sparse solver back on for the noise analysis alone.
.options klu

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
* level at 200 kHz means the corner lies lower. With the sparse solver throughout, the 13 full
* sweeps and their operating points took 84 % of the bench's 114 CPU seconds at tt. With KLU for
* the search and three points a step the bench takes 15.5 CPU s there, with the same vt and noise.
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

* differential output noise, integrated over the band by ngspice, with the sparse solver
option sparse
noise v(outp,outn) vsp dec 100 1k 1meg
let uvrms = onoise_total*1e6
echo "output_uvrms = $&uvrms"
.endc
.end
