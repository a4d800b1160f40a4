* leewaytune start-up: bias, VCM and both slave op-amps from en, every node at 0 V
.include ../cells/rmos.spice
.include ../cells/biquad.spice

.param vdd=1.2

vsupply vdd 0 {vdd}
iref 0 ibias 10u
vens ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren ens en 100
xinv enb en vdd 0 sg13g2_inv_1
xbias ibias en enb 0 vcm vref vtop iboa1 iboa2 ibint ibfol ibbt ibbr ibpdo ibpdr ibcmp ibaux pdlevel vdd 0 bias
rload1 vdd ibint 20k
rload2 vdd ibfol 20k
rload3 vdd ibbt 20k
rload4 vdd ibbr 20k

* slave idle, input at the common mode through 1 kOhm, tune held
vcmin cmin 0 {vdd/4}
rinp cmin inp 1k
rinn cmin inn 1k
rtonep cmin tonep 1k
rtonen cmin tonen 1k
vtune vtune 0 0.72
vsh3 sh3 0 0
vsh2 sh2 0 {vdd}
vsh1 sh1 0 {vdd}
vsh0 sh0 0 {vdd}
vmux mux 0 0
vmuxb muxb 0 {vdd}
xslave inp inn tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm iboa1 iboa2 vdd 0 biquad
coutp outp 0 2p
coutn outn 0 2p

.control
tran 20n 60u uic
meas tran vcm_end avg v(vcm) from=50u to=60u
meas tran o1p_end avg v(xslave.o1p) from=50u to=60u
meas tran o1n_end avg v(xslave.o1n) from=50u to=60u
meas tran outp_end avg v(outp) from=50u to=60u
meas tran outn_end avg v(outn) from=50u to=60u

* last time each node is outside a 2 mV band, counted from en
let late_vcm = vecmax(time * (abs(v(vcm) - vcm_end) gt 2m))
let late_o1p = vecmax(time * (abs(v(xslave.o1p) - o1p_end) gt 2m))
let late_o1n = vecmax(time * (abs(v(xslave.o1n) - o1n_end) gt 2m))
let late_outp = vecmax(time * (abs(v(outp) - outp_end) gt 2m))
let late_outn = vecmax(time * (abs(v(outn) - outn_end) gt 2m))
let late = late_vcm
if late_o1p > late
  let late = late_o1p
end
if late_o1n > late
  let late = late_o1n
end
if late_outp > late
  let late = late_outp
end
if late_outn > late
  let late = late_outn
end
let settle_us = (late - 1u) * 1e6
print settle_us
.endc
.end
