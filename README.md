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
within ±1.5 % at all five corners (see Results), and the slave core is drawn.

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

The slave core is drawn (`layout/slave_core.py`, `doc/slave_core_layout.rst`), and every run of the
main configuration simulates its extracted netlist (capacitance only); the other blocks are schematics.
The figures below come from the `signoff run signoff/leewaytune.toml` inside a clean-clone `.ci/run`
of commit 5bf272c, with the bench's tone at 18°, unless the row says otherwise. "Extracted" marks
figures from runs with the extracted core. Whatever is unmet stands in `signoff/pending`, and
`signoff run` ends SIGNOFF OPEN.

| Row | Limit | Result | Status |
|---|---|---|---|
| corner after calibration at tt (`function_tt`) | ±4 % | -0.002 % (code 17, trim 8, ready 293.5 µs), extracted | met |
| corner after calibration, every corner | ±4 % | -1.27 % worst (fast_hot, code 14, trim 14); slow_cold +0.13 % (18, 3), slow_hot +0.24 % (17, 2), fast_cold -0.26 % (17, 15), extracted | met |
| ready after en | ≤ 300 µs | 293.5 µs at every corner | met |
| supply current after ready, tt | ≤ 500 µA | 460.2 µA, extracted (499.3 µA at fast_cold) | met |
| THD, 400 mVppd at 20 kHz | ≤ -60 dB | -73.4 dB worst (fast_cold), -81.3 dB best, extracted, at the trim the circuit chooses | met |
| output noise, 1 kHz to 1 MHz | ≤ 100 µVrms | 99.1 µVrms worst (fast_hot), extracted | met |
| phase margin, slave op-amps | ≥ 55° | 69.4° worst (OA2, fast_hot), extracted | met |
| phase margin, slave CMFB loops | ≥ 45° | 52.4° worst (OA1, fast_hot), extracted | met |
| phase margin, master integrator | ≥ 55° | 72.6° worst (fast_hot) | met |
| master overshoot after a code step | ≤ 15 % | 5.47 % worst (fast_cold), at the circuit's trim; 6.99 % one trim lower (24.7 % on 863a1a4, before the 20 kΩ tune low-pass) | met |
| start-up from en, every node at 0 V | ≤ 20 µs | 0.86 µs worst (slow_hot) | met |
| detector and comparator offset, 30 seeds | σ ≤ 0.9 mV | σ 1.14 mV (1.1355), mean -0.25 mV, all 30 samples run (schematic) | open |
| model yield and agreement | ≥ 99 %, ≤ 2 % | the model is not built | open |
| logic bench failures, unknown outputs at reset | 0, 0 | 0, 0 (Icarus, `make logic-figures`) | met |
| routed `cal_ctrl`: violations, slack slow/fast with 5 % derate | 0, ≥ 0 | 0; setup 298.6/299.3 ns, hold 0.51/0.09 ns (`make flow-figures`) | met |
| slave_core layout (`signoff run signoff/slave_core.toml`) | DRC 0, LVS match | 0 errors, match, 121,212 µm², SIGNOFF PASS | met |

The calibration bench also prints the fitted shape of the slave after calibration (`q_fit` 0.7024 to
0.7109, `f0_fit_khz` 197.7 to 201.1, extracted) and, for each of the five fine decisions, how far the
one-clock average of vtune moved in the 5 µs before it (`settle_mv`): 0.13 to 0.33 mV at four
corners and 1.47 mV at slow_hot, where the master's loop is slowest. The coarse search chose the
trim within 0.6 step of the rule at every corner (`trim` against `trim_rule`: tt 8/7.91, slow_cold
3/3.14, slow_hot 2/2.44, fast_cold 15/14.95, fast_hot 14/13.86); on 863a1a4 fast_hot chose 15, until
the reset-level hold's switches lost their leaking PMOS (`doc/notes_master.rst`, Coarse search at
fast_hot).
The calibrated slave's stopband reads -65.5 to -67.0 dB at 10 MHz, -74.1 to -76.5 dB at 20 MHz and
-78.7 to -81.9 dB at 50 MHz over the five corners (`doc/notes_slave.rst`, Stopband).

The master's replica and RQ are built from the slave's unit triode device (12 µm / 7 µm), and the
tracking run holds the string ratio within 0.072 % from -40 to 125 °C (`make tracking`). The
switched-capacitor resistor takes C (vtop - vref) f within -0.05 to +0.27 % at 14 of the 15 corner
and code points and +0.31 % at tt, code 27 (`make sc-accuracy`, `doc/notes_master.rst`).
The drift run (calibrated at one end of the temperature range, codes held, measured at the other,
both ways at tt, ss and ff) reads -2.13 to +0.93 %, every case within ±4 % (`doc/drift_run.rst`;
before these changes tt calibrated at 125 °C and held at -40 °C read +4.82 %).

Runs outside CI, each a make target with its results in `doc/`: the detection sweep
(`doc/detection_sweep.rst`), the detector and preamp gains and the fast_hot offset
(`doc/notes_detection.rst`), the aux comparator's lag (`make aux-lag`, `doc/notes_logic.rst`), the
tracking and switched-capacitor runs (`doc/notes_master.rst`), the crossings (`doc/crossings.rst`),
the tone-phase run (`doc/tone_phase_run.rst`) and the drift run (`doc/drift_run.rst`). Open items
among them are listed in `signoff/pending`.

`doc/response_tt.png` and `doc/calibration_tt.png` are drawn by `doc/plots.py` from an earlier tt run
of the calibration bench (schematic core, before the coarse-search and shape changes), and
`doc/slave_core_layout.png` by `layout/plot.py`.

Benchmarks (recorded, not gated): the whole-circuit transient from en to 312 µs took 15.0 to 17.6
CPU minutes a corner in the CI run (`transient_cpu_min`, extracted core), against a goal of 10
(`doc/simulation_speed.rst`). The whole `.ci/run` of 5bf272c on 8 cores took 22.4 minutes (1345 s)
from a clean clone with an empty HOME, with nothing else running, and 143.4 CPU minutes (8540 s user
and 66 s system), against goals of 30 minutes and 150 CPU minutes; on a 2-core machine that is about
72 minutes, inside CI's 120. The clean-clone runs of 28c8b92, 863a1a4 and 4ba9eaa took 147.0, 224.8
and 388 CPU minutes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 125 °C |
| inp, inn | in | signal, 400 mVppd full scale, common mode VDD/4, from 1 kΩ per side |
| tonep, tonen | in | calibration tone, 400 mVppd, common mode VDD/4, 1 kΩ per side, clk/5. Stop it once ready is high and hold both pins at VDD/4, because a tone left running reaches the output. |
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
| `layout/` | the gdstk script of `slave_core` and its picture |
| `runs/` | configurations and scripts of the runs outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the block descriptions |
