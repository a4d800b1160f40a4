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
within ±1.4 % at all five corners (see Results), and the slave core is drawn.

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
of commit 4ba9eaa, with the bench's tone at 18°, unless the row says otherwise. "Extracted" marks
figures from runs with the extracted core. Whatever is unmet stands in `signoff/pending`, and
`signoff run` ends SIGNOFF OPEN.

| Row | Limit | Result | Status |
|---|---|---|---|
| corner after calibration at tt (`function_tt`) | ±4 % | -0.58 % (code 19, trim 8, ready 283.5 µs), extracted | met |
| corner after calibration, every corner | ±4 % | -1.32 % worst (fast_hot, code 18, trim 14); slow_cold -0.07 % (21, 3), slow_hot -0.07 % (19, 2), fast_cold +0.01 % (21, 15), extracted | met |
| ready after en | ≤ 300 µs | 283.5 µs at every corner | met |
| supply current after ready, tt | ≤ 500 µA | 412.9 µA, extracted | met |
| THD, 400 mVppd at 20 kHz | ≤ -60 dB | -77.4 dB worst (slow_cold), -81.9 dB best, extracted, at the trim the circuit chooses | met |
| output noise, 1 kHz to 1 MHz | ≤ 100 µVrms | 97.4 µVrms worst (fast_hot), extracted | met |
| phase margin, slave op-amps | ≥ 55° | 69.1° worst (OA2, fast_hot), extracted | met |
| phase margin, slave CMFB loops | ≥ 45° | 55.6° worst (OA2, fast_hot), extracted | met |
| phase margin, master integrator | ≥ 55° | 96.4° worst (slow_hot) | met |
| master overshoot after a code step | ≤ 15 % | 4.18 % worst (fast_cold), at the circuit's trim; 5.61 % one trim lower | met |
| start-up from en, every node at 0 V | ≤ 20 µs | 0.98 µs worst (slow_hot) | met |
| detector and comparator offset, 30 seeds | σ ≤ 0.9 mV | σ 1.13 mV, mean -0.19 mV, all 30 samples run | open |
| model yield and agreement | ≥ 99 %, ≤ 2 % | the model is not built | open |
| logic bench failures, unknown outputs at reset | 0, 0 | 0, 0 (Icarus, `make logic-figures`) | met |
| routed `cal_ctrl`: violations, slack slow/fast with 5 % derate | 0, ≥ 0 | 0; setup 298.5/299.3 ns, hold 0.60/0.13 ns (`make flow-figures`) | met |
| slave_core layout (`signoff run signoff/slave_core.toml`) | DRC 0, LVS match | 0 errors, match, 109,940 µm², SIGNOFF PASS | met |

The calibration bench also prints the fitted shape of the slave after calibration: `q_fit` 0.7071 to
0.7127 and `f0_fit_khz` 197.1 to 200.0 over the five corners (extracted). At every corner the coarse
search chose the rule's nearest trim step (`trim` against `trim_rule`: tt 8/7.91, slow_cold 3/3.14,
slow_hot 2/2.44, fast_cold 15/14.95, fast_hot 14/13.86), so thd, noise, stability and master, which
take that step, run at the trim the circuit chooses. slow_cold also calibrates with the tone at 0° and
36° (-0.34 % and -0.37 %, code 20, trim 3, `signoff sim` of the same tree, extracted), and tt
with the tone at 0°, 36° and 2.6 µs late reads -0.58 % each time (`doc/tone_phase_run.rst`). The
shortest benches at the six crossings of the specification's ranges all meet their rows
(`doc/crossings.rst`).

Both comparators latch on their own clock from the logic, half a clock after their preamp is
enabled, and the non-overlap clock's RC legs drive inverters of our own before any standard cell,
so no slow ramp reaches a standard cell (`doc/notes_master.rst`, `doc/notes_detection.rst`). The
offset is still 1.13 mV against 0.9 mV, about 0.95 mV of it from the detectors' followers through a
hold gain of 0.45, and the attempts are recorded in `doc/notes_detection.rst`.

Runs outside CI, each a make target with its results in `doc/`: the detection sweep
(`doc/detection_sweep.rst`), the detector and preamp gains (`doc/notes_detection.rst`), the aux
comparator's lag (`make aux-lag`, `doc/notes_logic.rst`), the crossings (`doc/crossings.rst`), the
tone-phase run (`doc/tone_phase_run.rst`) and the drift run (`doc/drift_run.rst`). Open items among
them are listed in `signoff/pending`.

`doc/response_tt.png` and `doc/calibration_tt.png` are drawn by `doc/plots.py` from an earlier tt run
of the calibration bench (schematic core, before the coarse-search and shape changes), and
`doc/slave_core_layout.png` by `layout/plot.py`.

Benchmarks (recorded, not gated): the whole-circuit transient from en to 302 µs took 33.4 to 38.2
CPU minutes a corner (`transient_cpu_min` of the local `signoff sim` runs, extracted core), against a
goal of 10. The whole `.ci/run` of 4ba9eaa on 8 cores
took 53.6 minutes (3218 s) from a clean clone with an empty HOME, and 388 CPU minutes (23,209 s user
and 98 s system), against goals of 30 minutes and 150 CPU minutes. Its spec check alone took
50.1 minutes (3003 s). On a 2-core machine that CPU time would overrun CI's 120 minutes, so the CPU
budget is listed in `signoff/pending` as unmet.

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
| `layout/` | the gdstk script of `slave_core` and its picture |
| `runs/` | configurations and scripts of the runs outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the block descriptions |
