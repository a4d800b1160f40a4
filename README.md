# leewaytune

leewaytune is a 200 kHz second-order Butterworth low-pass filter for the anti-alias stage of a sensor
ADC on IHP SG13G2, at 1.08 to 1.32 V and -40 to 125 °C. The signal path is a fully differential
Tow-Thomas biquad whose resistors are rppd poly in series with triode NMOS. A master loop makes a
replica of those resistors equal to a switched-capacitor resistor clocked at 1 MHz, so one tune
voltage on every NMOS gate makes the slave's RC follow the clock and a MIM ratio. At power-up a
SystemVerilog sequencer first trims the poly open-loop, then locks the master and runs a five-step
binary search on the switched capacitor until the slave passes a 200 kHz tone at 1/√2 of its
amplitude. The corner is then held within ±4 % of 200 kHz.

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

RESULTS_TABLE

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
