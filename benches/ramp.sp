keivo MDAC core: slow input ramp with the dither off, for gain and segment linearity

.include drivers.spice
.include latch_breakpoints.spice

* CONDITIONS
* 128 conversions in the fast range, 64 in the slow range.
.param fast_range=1
.param tclk={fast_range > 0.5 ? 50n : 200n}
.param nwarm=6
.param nsamp={fast_range > 0.5 ? 128 : 64}
.param span=0.245
.param tstart={nwarm*tclk}
.param tend={(nwarm+nsamp)*tclk}
.param tstop={(nwarm+nsamp+0.5)*tclk}

* FLASH THRESHOLDS
* The ideal thresholds moved 25 mV outwards and inwards in turn, the flash limit,
* so that every other segment swings as far as a flash at its limit drives it.
.param th0={-0.4375-0.025} th1={-0.3125+0.025} th2={-0.1875-0.025} th3={-0.0625+0.025}
.param th4={0.0625-0.025} th5={0.1875+0.025} th6={0.3125-0.025} th7={0.4375+0.025}

* CODE TIMING
* A code leaves at the earliest LATCH edge (ff), after the falling CLK edge that ends
* the sample, so it is always settled before DACEN. Late codes are the stage bench's.
.param tcode={fast_range > 0.5 ? 3n : 9n}
* Dk first rises in the first period whose sample lies above its threshold on the ramp.
.param rate={4*span/(tend-tstart)}
.param m0={floor((tstart+(th0+2*span)/rate)/tclk)+1} m1={floor((tstart+(th1+2*span)/rate)/tclk)+1}
.param m2={floor((tstart+(th2+2*span)/rate)/tclk)+1} m3={floor((tstart+(th3+2*span)/rate)/tclk)+1}
.param m4={floor((tstart+(th4+2*span)/rate)/tclk)+1} m5={floor((tstart+(th5+2*span)/rate)/tclk)+1}
.param m6={floor((tstart+(th6+2*span)/rate)/tclk)+1} m7={floor((tstart+(th7+2*span)/rate)/tclk)+1}

* SUPPLIES
vdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}

* REFERENCES
vrefp REFPS 0 0.8
rrefp REFPS REFP 5
vrefn REFNS 0 0.3
rrefn REFNS REFN 5
vvcm VCMS 0 0.55
rvcm VCMS VCM 20
vvcmi VCMIS 0 0.25
rvcmi VCMIS VCMI 20
iref VDRV IREF 10u

* INPUT
vinp INPS 0 pwl(0 {0.55-span} {tstart} {0.55-span} {tend} {0.55+span})
vinn INNS 0 pwl(0 {0.55+span} {tstart} {0.55+span} {tend} {0.55-span})
rsp INPS INP 25
rsn INNS INN 25

* CLOCK, RANGE, DITHER OFF
vclk CLKS 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk CLKS CLK 50
vfast FASTS 0 {fast_range*vdd}
rfast FASTS FAST 1k
rdith DITHER 0 1k
rden DITHER_EN 0 1k

* CODE
vcode0 CODE0 0 pwl(0 0 {m0*tclk+tcode} 0 {m0*tclk+tcode+50p} {vdd})
vcode1 CODE1 0 pwl(0 0 {m1*tclk+tcode} 0 {m1*tclk+tcode+50p} {vdd})
vcode2 CODE2 0 pwl(0 0 {m2*tclk+tcode} 0 {m2*tclk+tcode+50p} {vdd})
vcode3 CODE3 0 pwl(0 0 {m3*tclk+tcode} 0 {m3*tclk+tcode+50p} {vdd})
vcode4 CODE4 0 pwl(0 0 {m4*tclk+tcode} 0 {m4*tclk+tcode+50p} {vdd})
vcode5 CODE5 0 pwl(0 0 {m5*tclk+tcode} 0 {m5*tclk+tcode+50p} {vdd})
vcode6 CODE6 0 pwl(0 0 {m6*tclk+tcode} 0 {m6*tclk+tcode+50p} {vdd})
vcode7 CODE7 0 pwl(0 0 {m7*tclk+tcode} 0 {m7*tclk+tcode+50p} {vdd})
* The last inverter of each buffer is the comparator's output stage.
xcode0 CODE0 D0 VDRV 0 bench_buffer
xcode1 CODE1 D1 VDRV 0 bench_buffer
xcode2 CODE2 D2 VDRV 0 bench_buffer
xcode3 CODE3 D3 VDRV 0 bench_buffer
xcode4 CODE4 D4 VDRV 0 bench_buffer
xcode5 CODE5 D5 VDRV 0 bench_buffer
xcode6 CODE6 D6 VDRV 0 bench_buffer
xcode7 CODE7 D7 VDRV 0 bench_buffer

* MDAC CORE, wired as in the stage
xph CLK FAST PH1 PH1B PH1E PH1EB PH2 PH2B LATCH LATCHB DACEN DACENB VDD 0 phases
xbootp INP GATEP PH1 VDD 0 bootstrap
xbootn INN GATEN PH1 VDD 0 bootstrap
xbias IREF FAST VCM VCMI BP BPC BNC BN BCM BCM BIASP VDD 0 bias
xmdac INP INN GATEP GATEN OUTP OUTN OUTP OUTN CMI CMI PH1 ph1_b PH1E PH2 ph2_b
+ refp_gate_p0 refp_gate_p1 refp_gate_p2 refp_gate_p3 refp_gate_p4 refp_gate_p5 refp_gate_p6 refp_gate_p7 refn_gate_p0 refn_gate_p1 refn_gate_p2 refn_gate_p3 refn_gate_p4 refn_gate_p5 refn_gate_p6 refn_gate_p7
+ refp_gate_n0 refp_gate_n1 refp_gate_n2 refp_gate_n3 refp_gate_n4 refp_gate_n5 refp_gate_n6 refp_gate_n7 refn_gate_n0 refn_gate_n1 refn_gate_n2 refn_gate_n3 refn_gate_n4 refn_gate_n5 refn_gate_n6 refn_gate_n7
+ dither_refp_gate_p dither_refn_gate_p dither_refp_gate_n dither_refn_gate_n dither_hold
+ REFP REFN VCM VCMI BP BPC BNC BN BCM VDD 0 mdac
xdrive D0 D1 D2 D3 D4 D5 D6 D7 DITHER DITHER_EN PH1 PH2 DACEN ph1_b ph2_b
+ refp_gate_p0 refp_gate_p1 refp_gate_p2 refp_gate_p3 refp_gate_p4 refp_gate_p5 refp_gate_p6 refp_gate_p7 refn_gate_p0 refn_gate_p1 refn_gate_p2 refn_gate_p3 refn_gate_p4 refn_gate_p5 refn_gate_p6 refn_gate_p7
+ refp_gate_n0 refp_gate_n1 refp_gate_n2 refp_gate_n3 refp_gate_n4 refp_gate_n5 refp_gate_n6 refp_gate_n7 refn_gate_n0 refn_gate_n1 refn_gate_n2 refn_gate_n3 refn_gate_n4 refn_gate_n5 refn_gate_n6 refn_gate_n7
+ dither_refp_gate_p dither_refn_gate_p dither_refp_gate_n dither_refn_gate_n dither_hold
+ VDD 0 mdacdrive

* FLASH LOAD
xflash INP INN GATEP GATEN VCMI LATCH VDD 0 flash_load

* WIRING BETWEEN BLOCKS
* The stage's estimates, and the flash's own 10 fF on each boosted gate.
xw_gatep GATEP 0 cparasitic c=35f
xw_gaten GATEN 0 cparasitic c=35f
xw_inp INP 0 cparasitic c=20f
xw_inn INN 0 cparasitic c=20f
xw_ph1 PH1 0 cparasitic c=20f
xw_ph1e PH1E 0 cparasitic c=25f
xw_ph2 PH2 0 cparasitic c=25f
xw_latch LATCH 0 cparasitic c=15f
xw_dacen DACEN 0 cparasitic c=15f
xw_d0 D0 0 cparasitic c=10f
xw_d1 D1 0 cparasitic c=10f
xw_d2 D2 0 cparasitic c=10f
xw_d3 D3 0 cparasitic c=10f
xw_d4 D4 0 cparasitic c=10f
xw_d5 D5 0 cparasitic c=10f
xw_d6 D6 0 cparasitic c=10f
xw_d7 D7 0 cparasitic c=10f
xw_refp REFP 0 cparasitic c=20f
xw_refn REFN 0 cparasitic c=20f
xw_vcmi VCMI 0 cparasitic c=15f

* NEXT STAGE
rlp OUTP LP 100
xclp LP 0 cap_cmim w=16.28u l=16.28u
rln OUTN LN 100
xcln LN 0 cap_cmim w=16.28u l=16.28u

* The eight comparators' sampling switches and capacitors on each boosted gate and
* input, and their StrongARM clock inverters with the tail and reset gates behind.
.subckt flash_load INP INN GATEP GATEN VCMI LATCH VDD VSS
xmsp bottomp GATEP INP VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn bottomn GATEN INN VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcsp VCMI bottomp cap_cmim w=28.28u l=28.28u   ; eight 10 um squares
xcsn VCMI bottomn cap_cmim w=28.28u l=28.28u
xmlatp latchb LATCH VDD VDD sg13_lv_pmos w=4u l=0.13u m=8 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmlatn latchb LATCH VSS VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmlt VDD latchb VDD VDD sg13_lv_pmos w=12u l=0.13u m=8 ad=3.48p as=3.48p pd=24.58u ps=24.58u
xmreset VSS latchb VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=32 ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends flash_load

* The core has no meaningful DC point, so it starts cold and settles in the warm-up cycles.
* KLU is set here, not for the whole project, because it breaks .noise.
.option method=trap reltol=5e-4 klu
.tran {tclk/200} {tstop} 0 {tclk/50} uic
.save v(lp) v(ln) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(ph1e) v(ph2) v(dacen) v(latch)

.control
set wr_singlescale
set wr_vecnames
run
option
wrdata ramp.dat v(lp) v(ln) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(ph1e) v(ph2) v(dacen) v(latch)
.endc

.end
