* d_cosim check: a four-bit Icarus counter counting in ngspice

.param vdd=1.2

* clock from 0.5 us, en released at 2.2 us
vclk clk 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
ven en 0 pwl(0 0 2.2u 0 2.201u {vdd})

* counter through bridges
ain [clk en] [clk_d en_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})

acounter [clk_d en_d] [q3_d q2_d q1_d q0_d wrap_d] counter_cosim
.model counter_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/counter.vvp"])

aout [q3_d q2_d q1_d q0_d wrap_d] [q3 q2 q1 q0 wrap] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd})

.control
set num_threads=1
tran 10n 20u

* Twelve edges after the release at 13.9 us (1100) and five at 6.9 us
* (0101): a reversed vector reads 3 and 10.
meas tran q3_late find v(q3) at=13.9u
meas tran q2_late find v(q2) at=13.9u
meas tran q1_late find v(q1) at=13.9u
meas tran q0_late find v(q0) at=13.9u
meas tran q3_early find v(q3) at=6.9u
meas tran q2_early find v(q2) at=6.9u
meas tran q1_early find v(q1) at=6.9u
meas tran q0_early find v(q0) at=6.9u
meas tran wrap_high find v(wrap) at=17u
let count_late = 8*(q3_late gt 0.6) + 4*(q2_late gt 0.6) + 2*(q1_late gt 0.6) + (q0_late gt 0.6)
let count_early = 8*(q3_early gt 0.6) + 4*(q2_early gt 0.6) + 2*(q1_early gt 0.6) + (q0_early gt 0.6)
let wrap_at_15 = wrap_high gt 0.6
echo count_at_6p9us = $&count_early
echo count_at_13p9us = $&count_late
echo wrap_at_17us = $&wrap_at_15
quit
.endc

.end
