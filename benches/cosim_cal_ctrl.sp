* cal_ctrl through d_cosim for 300 us, with kit buffers on its outputs

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}

* clock and enable with 5 ns edges, en released at 3.3 us
vclk clk 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
ven en 0 pwl(0 0 3.3u 0 3.305u {vdd})

* Comparator answers
* aux reads 1 0 0 1 at the coarse strobes (trim 6), then is a square at the
* tone frequency for the phase samples. The logic reads it positive in slots
* 1 to 3, which puts every release on a falling clock edge, the first at
* 106.7 us after en. cmp alternates 1 0 1 0 1 at the fine reads (code 10).
vauxcoarse auxcoarse 0 pwl(0 0 20u 0 20.005u {vdd} 28u {vdd} 28.005u 0 48u 0 48.005u {vdd})
vauxtone auxtone 0 pulse(0 {vdd} 1.2u 5n 5n 2.495u 5u)
baux aux 0 v = time < 60u ? v(auxcoarse) : v(auxtone)
vcmp cmp 0 pulse(0 {vdd} 100u 5n 5n 39.995u 80u)

.include $ROOT/benches/cal_ctrl_cosim.inc

* kit buffers on the outputs that the check reads
xbready ready_out ready vdd 0 sg13g2_buf_1
xbstrobe strobe_out strobe vdd 0 sg13g2_buf_1
cready ready_out 0 10f
cstrobe strobe_out 0 10f

.control
set num_threads=1
save ready_out strobe_out code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 ready en pd_rst pd_acq
tran 20n 300u
meas tran ready_rise when v(ready_out)=0.6 rise=1
meas tran en_rise when v(en)=0.6 rise=1
meas tran release when v(pd_rst)=0.6 fall=1
meas tran acquire_start when v(pd_acq)=0.6 rise=1
meas tran freeze when v(pd_acq)=0.6 fall=1
let ready_us = (ready_rise - en_rise)*1e6
let release_us = (release - en_rise)*1e6
let acquire_us = (freeze - acquire_start)*1e6
let code = 16*(v(code4)[length(v(code4))-1] gt 0.6) + 8*(v(code3)[length(v(code3))-1] gt 0.6) + 4*(v(code2)[length(v(code2))-1] gt 0.6) + 2*(v(code1)[length(v(code1))-1] gt 0.6) + (v(code0)[length(v(code0))-1] gt 0.6)
let trim = 8*(v(trim3)[length(v(trim3))-1] gt 0.6) + 4*(v(trim2)[length(v(trim2))-1] gt 0.6) + 2*(v(trim1)[length(v(trim1))-1] gt 0.6) + (v(trim0)[length(v(trim0))-1] gt 0.6)
echo ready_us = $&ready_us
echo release_us = $&release_us
echo acquire_us = $&acquire_us
echo code = $&code
echo trim = $&trim
quit
.endc

.end
