* leewaytune top level
* The calibration logic is the d_cosim model cal_ctrl_cosim, which the testbench defines because its
* .model line names the compiled logic by path.
.subckt leewaytune vdd vss inp inn tonep tonen clk en ibias outp outn vcm ready code4 code3 code2 code1 code0
+ trim3 trim2 trim1 trim0

* bias and references
xinen enb en vdd vss sg13g2_inv_1
xbias ibias en enb calon vcm vref vtop iboa1 iboa2 ibint ibfol ibbt ibbr ibpdo ibpdr ibcmp ibaux pdlevel vdd vss bias

* clock phases
xclk clk p1 p1b p2 p2b ps vdd vss nonoverlap

* master
xmaster vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb code0 code1 code2 code3 code4 half cref ibint ibfol ibbt ibbr
+ hold href vdd vss master

* slave
xslave inp inn tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm iboa1 iboa2 vdd vss biquad

* amplitude detection
* The detectors hold negative peaks, so the output detector follows outn and the divider tap
* follows tonen. Both then peak with outp and tonep, and cmpout is high when the slave's output
* is above 0.7071 of the tone. outn reaches its detector through the divider's matched
* resistance, so both detectors see the same source.
xdiv tonen tonep tap outn outnm vss divider
xpdout outnm holdout pdrst pdrstb pdacq pdacqb pdlevel ibpdo vdd vss peak_detector
xpdref tap holdref pdrst pdrstb pdacq pdacqb pdlevel ibpdr vdd vss peak_detector
xcmp holdref holdout strobe latch cmpout ibcmp vdd vss comparator

* aux comparator
* The tone reaches the aux comparator through 40 kOhm, which with the preamp's input capacitance
* places the tone sample of each decision 145 to 178 ns before the aux latch clock over the
* corners. The finder's release offset counts on that lag.
xlagrp tonep tlagp vss rppd w=0.5u l=76u
xlagrn tonen tlagn vss rppd w=0.5u l=76u
xamux hold href tlagp tlagn auxsel auxselb auxp auxn vdd vss cmp_mux
xaux auxp auxn astrobe alatch auxout ibaux vdd vss comparator

* logic boundary
* Threshold bridges turn the analog nodes into logic levels for the model, and the model's outputs
* come back as 1 ns edges at vdd that only ever drive kit standard cells.
.model lw_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model lw_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
abin [clk en cmpout auxout] [dclk den dcmp daux] lw_adc
acal [dclk den dcmp daux] [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dcref dtrim3 dtrim2 dtrim1 dtrim0 dready
+ dmux dbyp drst dlock dauxsel dpdrst dpdacq dstrobe dastrobe dcalon dlatch dalatch] cal_ctrl_cosim
about [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dcref dtrim3 dtrim2 dtrim1 dtrim0 dready dmux dbyp drst dlock
+ dauxsel dpdrst dpdacq dstrobe dastrobe dcalon dlatch dalatch] [lcode4 lcode3 lcode2 lcode1 lcode0 lhalf lcref ltrim3 ltrim2
+ ltrim1 ltrim0 lready lmux lbyp lrst llock lauxsel lpdrst lpdacq lstrobe lastrobe lcalon llatch lalatch] lw_dac

* bank and trim drivers
* The bank lines are the code pins themselves.
xdb4 code4 lcode4 vdd vss sg13g2_buf_1
xdb3 code3 lcode3 vdd vss sg13g2_buf_1
xdb2 code2 lcode2 vdd vss sg13g2_buf_1
xdb1 code1 lcode1 vdd vss sg13g2_buf_1
xdb0 code0 lcode0 vdd vss sg13g2_buf_1
xdhalf half lhalf vdd vss sg13g2_buf_1
xdcref cref lcref vdd vss sg13g2_buf_1
* Every string's switch K shorts its segment, so the trim lines are inverted on their way out.
xds3 sh3 ltrim3 vdd vss sg13g2_inv_2
xds2 sh2 ltrim2 vdd vss sg13g2_inv_2
xds1 sh1 ltrim1 vdd vss sg13g2_inv_2
xds0 sh0 ltrim0 vdd vss sg13g2_inv_2

* control drivers
xdmux mux lmux vdd vss sg13g2_buf_2
xdmuxb muxb lmux vdd vss sg13g2_inv_2
xdbyp byp lbyp vdd vss sg13g2_buf_1
xdrst rst lrst vdd vss sg13g2_buf_1
xdrstb rstb lrst vdd vss sg13g2_inv_1
xdlock lock llock vdd vss sg13g2_buf_1
xdsel auxsel lauxsel vdd vss sg13g2_buf_1
xdselb auxselb lauxsel vdd vss sg13g2_inv_1
xdpd pdrst lpdrst vdd vss sg13g2_buf_1
xdpdb pdrstb lpdrst vdd vss sg13g2_inv_1
xdpa pdacq lpdacq vdd vss sg13g2_buf_1
xdpab pdacqb lpdacq vdd vss sg13g2_inv_1
xdstb strobe lstrobe vdd vss sg13g2_buf_1
xdastb astrobe lastrobe vdd vss sg13g2_buf_1
xdlat latch llatch vdd vss sg13g2_buf_1
xdalat alatch lalatch vdd vss sg13g2_buf_1
xdcal calon lcalon vdd vss sg13g2_buf_1

* output pins
xpr ready lready vdd vss sg13g2_buf_1
xpt3 trim3 ltrim3 vdd vss sg13g2_buf_1
xpt2 trim2 ltrim2 vdd vss sg13g2_buf_1
xpt1 trim1 ltrim1 vdd vss sg13g2_buf_1
xpt0 trim0 ltrim0 vdd vss sg13g2_buf_1

* wire loads of the long control lines
cwsh3 sh3 vss 20f
cwsh2 sh2 vss 20f
cwsh1 sh1 vss 20f
cwsh0 sh0 vss 20f
cwvt vtune vss 30f
cwmux mux vss 10f
.ends leewaytune
