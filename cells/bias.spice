* leewaytune bias, VCM ladder and master reference taps
.subckt bias ibias en enb calon vcm vref vtop ib_oa1 ib_oa2 ib_int ib_fol ib_buft ib_bufr ib_pdo ib_pdr ib_cmp ib_aux pdlevel vdd vss

* reference diode, 10 uA from the pin
* gm/ID 13 at 10 uA for L=2u (1.2 uA/um), so two 4u units; the outputs are one unit each for 5 uA
xmd1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmd2 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1

* enable clamp
* With en low the pin is shorted to vss, so the bench source has a path and every mirror gate sits at 0 V.
xmoff ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* always-on outputs, 5 uA each
xmo1 ib_oa1 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmo2 ib_oa2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmo3 ib_int ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmo4 ib_fol ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmo5 ib_buft ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmo6 ib_bufr ibias vss vss sg13_lv_nmos w=4u l=2u ng=1

* calibration outputs, gated by calon
* The gate switch sits in the source so the mirror device keeps its drain voltage.
xmc1 ib_pdo ibias spdo vss sg13_lv_nmos w=4u l=2u ng=1
xsc1 spdo calon vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmc2 ib_pdr ibias spdr vss sg13_lv_nmos w=4u l=2u ng=1
xsc2 spdr calon vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmc3 ib_cmp ibias scmp vss sg13_lv_nmos w=4u l=2u ng=1
xsc3 scmp calon vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmc4 ib_aux ibias saux vss sg13_lv_nmos w=4u l=2u ng=1
xsc4 saux calon vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmc5 ib_pdl ibias spdl vss sg13_lv_nmos w=4u l=2u ng=1
xsc5 spdl calon vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* reset level and well of both peak detectors
xpdlevel pdlevel ib_pdl vdd vss detector_level

* mirror gate line runs to every block
cwire_bias ibias vss 20f

* VCM ladder, 160 units of 750 ohm (rppd 1u wide, 2.9 squares a unit)
* vtop sits one unit (VDD/160, 7.5 mV at 1.2 V) above vcm and vref 13 units below vtop (97.5 mV),
* so the replica NMOS, at the vtop end of its string, span vcm. Segments are drawn as whole
* numbers of units in series.
xsw ltop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr_top ltop vtop vss rppd w=1u l=343.5u
xr_mid vtop vcm vss rppd w=1u l=2.6u
xr_off vcm vref vss rppd w=1u l=34.6u
xr_bot vref vss vss rppd w=1u l=80.6u

* reference decoupling
* The switched-capacitor branch takes 0.3 pC from vtop and returns it to vref every clock.
xcvtop vtop vss cap_cmim w=40u l=40u
xcvref vref vss cap_cmim w=40u l=40u
xcvcm vcm vss cap_cmim w=40u l=40u
.ends bias

* Shared reset level of the peak detectors
.subckt detector_level level ib vdd vss

* bias mirror
xmib ib ib vdd vdd sg13_lv_pmos w=5u l=2u
* diode for the 5 uA sunk by the bias block
xmtail tail ib vdd vdd sg13_lv_pmos w=5u l=2u
* 5 uA, so the level stays stiff against the followers' gate-to-well current
xmpull replica ib vdd vdd sg13_lv_pmos w=0.5u l=100u
* 1/500 of the diode, 10 nA

* replica follower
* Gate at vss and well on its own source, as in the detectors, so the level sits
* 56 to 93 mV above the held peak at every corner.
xmrep vss vss replica replica sg13_lv_pmos w=60u l=10u
creplica replica vss 50f

* unity-gain buffer, 5T OTA
xmp1 diode replica tail tail sg13_lv_pmos w=8u l=1u
xmp2 level level tail tail sg13_lv_pmos w=8u l=1u
* PMOS inputs for a level of 0.1 to 0.5 V
xmn1 diode diode vss vss sg13_lv_nmos w=8u l=2u
xmn2 level diode vss vss sg13_lv_nmos w=8u l=2u
xclevel level vss cap_cmim w=36.3u l=36.3u
* 2.0 pF, output pole of the buffer loop
.ends detector_level
