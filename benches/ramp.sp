keivo stage: slow input ramp with the dither off, for gain and segment linearity

.include ../cells/flash.spice
.include ../cells/stage.spice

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

* STAGE
xdut INP INN CLK FAST DITHER DITHER_EN REFP REFN VCM VCMI IREF OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 stage

* NEXT STAGE
rlp OUTP LP 100
xclp LP 0 cap_cmim w=16.28u l=16.28u
rln OUTN LN 100
xcln LN 0 cap_cmim w=16.28u l=16.28u

* The clocked stage has no meaningful DC point, so it starts cold and settles in the warm-up cycles.
.tran {tclk/200} {tstop} 0 {tclk/50} uic
.save v(lp) v(ln) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.ph1e) v(xdut.ph2)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.dat v(lp) v(ln) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.ph1e) v(xdut.ph2)
.endc

.end
