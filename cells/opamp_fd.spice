* Fully differential two-stage Miller op-amp with continuous-time CMFB
.subckt opamp_fd inp inn outp outn vcm ib vdd vss

* bias diode, 5 uA from ib
xmb ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1         $ gm/ID 10 at 5 uA, L=1u, id/W 1.28 uA/um

* input stage
xm5 tail ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4      $ 4x bias, 20 uA tail, L=1u for ro
xm1 xa inp tail vdd sg13_lv_pmos w=64u l=2u ng=8      $ gm/ID 16.5 at 10 uA, 165 uS for 19 nV/rtHz, 128 um2 for 1/f
xm2 xb inn tail vdd sg13_lv_pmos w=64u l=2u ng=8
xm3 xa cmc vss vss sg13_lv_nmos w=8u l=5u ng=2        $ gm/ID 9.5 at 10 uA, 40 um2 for 1/f, L=5u for gain
xm4 xb cmc vss vss sg13_lv_nmos w=8u l=5u ng=2

* output stage
* The 10 pF integrating capacitor feeds the input forward to the output around this stage, a zero
* at gm6/(2 pi C). At 390 uS it sat near 6 MHz and cost 3 to 7 dB of stopband from 5 to 10 MHz, so
* the stage runs at 45 uA for about 580 uS. A series resistor on the capacitor made it worse.
xm6 outp xa vss vss sg13_lv_nmos w=9u l=0.5u ng=6     $ gm/ID 13 at 45 uA, VDS,sat 0.12 V below the 0.17 V swing floor
xm8 outn xb vss vss sg13_lv_nmos w=9u l=0.5u ng=6
xm7 outp ib vdd vdd sg13_lv_pmos w=36u l=1u ng=6      $ 9x bias, 45 uA
xm9 outn ib vdd vdd sg13_lv_pmos w=36u l=1u ng=6

* Miller compensation with nulling resistor
xrza outp za vss rppd w=1u l=19u                      $ 5 kOhm, zero near the second pole
xcca xa za cap_cmim w=32.6u l=32.6u                   $ 1.6 pF, GBW = gm1/(2 pi Cc) near 16 MHz
xrzb outn zb vss rppd w=1u l=19u
xccb xb zb cap_cmim w=32.6u l=32.6u

* CMFB, two pairs compare each output with vcm
xmc5 ta ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1        $ 1x bias, 5 uA
xmc6 tb ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmc1 cmc outp ta vdd sg13_lv_pmos w=3u l=1u ng=1      $ gm/ID 12 at 2.5 uA, linear over +-100 mV
xmc2 cref vcm ta vdd sg13_lv_pmos w=3u l=1u ng=1
xmc3 cmc outn tb vdd sg13_lv_pmos w=3u l=1u ng=1
xmc4 cref vcm tb vdd sg13_lv_pmos w=3u l=1u ng=1
xmc7 cmc cmc vss vss sg13_lv_nmos w=4u l=5u ng=1      $ 5 uA diode, half of xm3 so the loads take 10 uA each
xmc8 cref cref vss vss sg13_lv_nmos w=4u l=5u ng=1

* wire load
cwa xa vss 5f
cwb xb vss 5f
cwp outp vss 10f
cwn outn vss 10f
.ends opamp_fd
