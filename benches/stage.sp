keivo stage: -1 dBFS coherent sine, code, dither and residue

.include ../cells/flash.spice
.include ../cells/stage.spice
.include drivers.spice
.include latch_breakpoints.spice
.include ../build/dither/dither.spice

* CONDITIONS
.param fast_range=1
.param tclk={fast_range > 0.5 ? 50n : 200n}
.param nwarm=6 nsamp=64 bin=29
.param fin={bin/(nsamp*tclk)}
.param amp={0.25*10**(-1/20)}
.param over=0.275
.param tstop={(nwarm+nsamp+0.5)*tclk}

* SUPPLIES
* The stage alone is on VDD; bench drivers have their own supply so that power counts the stage only.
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
* Two cycles of 10% overrange, one a side, precede the sine so that the boosted gates see their worst level.
vsinp SINP 0 dc 0.55 sin(0.55 {amp} {fin} {nwarm*tclk})
vsinn SINN 0 dc 0.55 sin(0.55 {-amp} {fin} {nwarm*tclk})
vovp INPS SINP pwl(0 0 {tclk} 0 {tclk+0.2n} {over} {2*tclk} {over} {2*tclk+0.2n} {-over} {3*tclk} {-over} {3*tclk+0.2n} 0)
vovn INNS SINN pwl(0 0 {tclk} 0 {tclk+0.2n} {-over} {2*tclk} {-over} {2*tclk+0.2n} {over} {3*tclk} {over} {3*tclk+0.2n} 0)
rsp INPS INP 25
rsn INNS INN 25

* CLOCK, RANGE, DITHER
vclk CLKS 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk CLKS CLK 50
vfast FASTS 0 {fast_range*vdd}
rfast FASTS FAST 1k
xpn DITHER_BITS DITHER VDRV 0 bench_buffer
vden DENS 0 {vdd}
rden DENS DITHER_EN 1k

* STAGE
xdut INP INN CLK FAST DITHER DITHER_EN REFP REFN VCM VCMI IREF OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 stage

* NEXT STAGE
rlp OUTP LP 100
xclp LP 0 cap_cmim w=16.28u l=16.28u
rln OUTN LN 100
xcln LN 0 cap_cmim w=16.28u l=16.28u

* The clocked stage has no meaningful DC point, so it starts cold and settles in the warm-up cycles.
* KLU is set here, not for the whole project, because it breaks .noise.
.option method=trap reltol=5e-4 klu
.tran {tclk/200} {tstop} 0 {tclk/50} uic
.save v(lp) v(ln) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(dither) v(dither_en) v(xdut.ph1e) v(xdut.ph2) v(xdut.dacen) i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi) v(iref)
.save v(inp) v(inn) v(xdut.gatep) v(xdut.gaten) v(xdut.ph1) v(xdut.xbootp.bottom) v(xdut.xbootp.discharge) v(xdut.xbootp.gate_low) v(xdut.xbootp.isolate_gate) v(xdut.xbootp.ph1_b) v(xdut.xbootp.top) v(xdut.xbootn.bottom) v(xdut.xbootn.discharge) v(xdut.xbootn.gate_low) v(xdut.xbootn.isolate_gate) v(xdut.xbootn.ph1_b) v(xdut.xbootn.top) v(xdut.xmdac.plate_p0) v(xdut.xmdac.plate_p7) v(xdut.xmdac.plate_n0) v(xdut.xmdac.plate_n7)

.control
set wr_singlescale
set wr_vecnames
run
option
wrdata stage.dat v(lp) v(ln) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(dither) v(dither_en) v(xdut.ph1e) v(xdut.ph2) v(xdut.dacen) i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi) v(iref)
wrdata boost.dat v(inp) v(inn) v(xdut.gatep) v(xdut.gaten) v(xdut.ph1) v(xdut.xbootp.bottom) v(xdut.xbootp.discharge) v(xdut.xbootp.gate_low) v(xdut.xbootp.isolate_gate) v(xdut.xbootp.ph1_b) v(xdut.xbootp.top) v(xdut.xbootn.bottom) v(xdut.xbootn.discharge) v(xdut.xbootn.gate_low) v(xdut.xbootn.isolate_gate) v(xdut.xbootn.ph1_b) v(xdut.xbootn.top) v(xdut.xmdac.plate_p0) v(xdut.xmdac.plate_p7) v(xdut.xmdac.plate_n0) v(xdut.xmdac.plate_n7)
.endc

.end
