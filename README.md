# leewaytune

leewaytune is a 200 kHz second-order Butterworth low-pass filter for the anti-alias stage of a sensor
ADC on IHP SG13G2, at 1.08 to 1.32 V and -40 to 125 °C. The signal path is a fully differential
Tow-Thomas biquad whose resistors are rppd poly in series with triode NMOS. A master loop makes a
replica of those resistors equal to a switched-capacitor resistor clocked at 1 MHz, so one tune
voltage on every NMOS gate makes the slave's RC follow the clock and a MIM ratio. At power-up a
SystemVerilog sequencer first trims the poly open-loop, then locks the master and runs a five-step
binary search on the switched capacitor until the slave passes a 200 kHz tone at 1/√2 of its
amplitude, which holds the corner within ±4 % of 200 kHz. Every block is a first-cut transistor
circuit, and the whole circuit runs in ngspice with the logic in Icarus through d_cosim. It calibrates
at typical and at four of the five corners (see Results).

```
 inp/inn --(1k)---+
                  +--[input mux]--> SLAVE: OA1 lossy integrator -> OA2 integrator --+--> outp/outn (2 pF/side)
 tonep/tonen -(1k)+                    ^ vtune, trim                                  |
      |     |                          |                                              |
      |     +--[1/sqrt2 divider]--> PD_REF                                 PD_OUT <---+
      |                                \                                   /
      |                                 +--> COMPARATOR (preamp + StrongARM)
      +--> AUX COMPARATOR (tone phase, coarse decisions)       |
 clk --> nonoverlap --+                  cal_ctrl (SystemVerilog) --> code[4:0], trim[3:0], ready
                      v                                        |
          MASTER: replica string vs SC resistor with 5-bit bank -> integrator -> sample and hold -> vtune
 ibias 10 uA --> bias --> every block       en --> bias, cal_ctrl        VCM = VDD/4 --> CMFB, master, vcm pin
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the sign-off run of
this tree from a clean clone (`make check`, which runs `signoff run signoff/leewaytune.toml`), with
the bench's tone at 18°, unless the row says otherwise. Separate runs of the calibration bench at each
corner (`signoff sim signoff/leewaytune.toml calibration --corner CORNER`) gave the same figures.
Whatever is unmet stands in `signoff/pending`, and `signoff run` ends SIGNOFF OPEN.

| Row | Limit | Result | Status |
|---|---|---|---|
| corner after calibration at tt (`function_tt`) | ±4 % | +0.61 % (201.2 kHz, code 14, trim 5, ready 283.5 µs) | met |
| corner after calibration, every corner | ±4 % | slow_cold +0.86 % (code 19, trim 0), fast_cold +1.37 % (code 16, trim 11), fast_hot -2.62 % (code 7, trim 12); slow_hot stops with a time-step error at 42.63 µs, in the coarse search | open |
| ready after en | ≤ 300 µs | 283.5 µs at tt, slow_cold, fast_cold and fast_hot; none at slow_hot | open |
| supply current after ready, tt | ≤ 500 µA | 344.3 µA | met |
| THD, 400 mVppd at 20 kHz | ≤ -60 dB | -69.6 dB worst (fast_cold), -77.7 dB at tt, at the trim of the logic's rule | met |
| output noise, 1 kHz to 1 MHz | ≤ 100 µVrms | 96.9 µVrms worst (fast_hot), 80.2 at tt | met |
| phase margin, slave op-amps | ≥ 55° | 59.0° worst (OA2, fast_hot) | met |
| phase margin, slave CMFB loops | ≥ 45° | 51.4° worst (OA2, fast_hot) | met |
| phase margin, master integrator | ≥ 55° | 96.3° worst | met |
| master overshoot after a code step | ≤ 15 % | 69 % at fast_cold (trim held at 8), 0.8 to 7.1 % elsewhere | open |
| start-up from en, every node at 0 V | ≤ 20 µs | 0.97 µs worst | met |
| detector and comparator offset, 30 seeds | σ ≤ 0.9 mV | not measured, because sample 23 stops with a time-step error; σ 1.49 mV, mean -0.07 mV over the other 29 (`signoff sim signoff/leewaytune.toml offset --corner tt --samples 30`) | open |
| model yield and agreement | ≥ 99 %, ≤ 2 % | the model is not built | open |
| logic bench failures, unknown outputs at reset | 0, 0 | 0, 0 (Icarus, `make logic-figures`) | met |
| routed `cal_ctrl`: violations, slack slow/fast with 5 % derate | 0, ≥ 0 | 0; setup 298.6/299.3 ns, hold 0.55/0.11 ns (`make flow-figures`) | met |

At every corner the coarse search picks a trim 1 to 3 steps below the rule that the thd, noise,
stability and master benches use (tt 5 against 7.9), so rho at lock is 0.25 to 0.29 rather than 0.15.
The calibration bench prints both (`trim`, `trim_rule`), and the item stands in `signoff/pending`.

The detectors freeze both holds 0.5 µs before the comparator's strobe, and the logic releases them
1.76 to 2.42 µs after the slave output's peak for every tone phase. The detection sweep
(`make detection-sweep`, nominal devices, table in `doc/detection_sweep.rst`) puts the trip point within
-0.03 to +0.09 % of amplitude over those releases at tt, -0.41 to -0.72 % at slow_cold and -1.3 to
-3.0 % at fast_hot.

`doc/response_tt.png` (the slave's response after calibration) and `doc/calibration_tt.png` (vtune,
codes and ready from en) are drawn by `doc/plots.py` from the separate tt run of the calibration bench.

Benchmarks (recorded, not gated): the whole-circuit transient from en to 302 µs took 27.2 to 29.4 CPU
minutes a corner in the sign-off run (printed as `transient_cpu_min`; 24.4 at tt when run alone), against
a goal of 10. The whole `.ci/run` on 8 cores took 30.3 minutes (1817 s) from a clean clone with an empty
HOME, against a goal of 30; its spec check alone took 29.6 minutes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 125 °C |
| inp, inn | in | signal, 400 mVppd full scale, common mode VDD/4, from 1 kΩ per side |
| tonep, tonen | in | calibration tone, 400 mVppd, common mode VDD/4, 1 kΩ per side, clk/5 |
| clk | in | 1 MHz CMOS clock |
| en | in | enable, active high; low resets the logic and powers the blocks down |
| ibias | in | 10 µA into a diode-connected NMOS |
| outp, outn | out | filtered signal, common mode VCM, into 2 pF per side |
| vcm | out | VDD/4, unbuffered, for the driver and the ADC |
| ready | out | high once both codes are final |
| code[4:0] | out | bank code, 16 nominal |
| trim[3:0] | out | poly trim, 8 nominal |

## Use

The project needs ngspice (45), Icarus Verilog (13), Yosys, OpenROAD with OpenROAD-flow-scripts, KLayout,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Set up and run the whole circuit at typical (one transient from en to ready, then the slave's response):

```
make calibration-tt
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`.ci/run` installs the Python packages of `requirements.txt` and then runs `make check`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, sizes with their reasons |
| `rtl/` | `cal_ctrl.sv`, its testbenches and make fragment |
| `benches/` | ngspice decks and the command benches of the sign-off |
| `measure/` | corner and THD measurement code, with tests in `tests/` |
| `gmid/` | the sg13_lv sweep and the gm/ID tables it writes |
| `flow/` | OpenROAD flow settings for `cal_ctrl` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the block descriptions |
