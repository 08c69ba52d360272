keivo stage: power-up from a supply ramp with the clock running

.include ../cells/flash.spice
.include ../cells/stage.spice
.include drivers.spice
.include latch_breakpoints.spice

* CONDITIONS
.param fast_range=1
.param tclk={fast_range > 0.5 ? 50n : 200n}
.param tramp=100n
.param tstop={tramp+2u}

* SUPPLY
* VDD ramps from zero through the package and board resistance.
vsupply VSUPPLY 0 pwl(0 0 {tramp} {vdd})
rsupply VSUPPLY VDD 1

* REFERENCES
* The references are made from VDD on the chip, so they ramp with it and never stand
* above it. A reference ahead of VDD would forward-bias the wells of the REFP switches.
vrefp REFPS 0 pwl(0 0 {tramp} 0.8)
rrefp REFPS REFP 5
vrefn REFNS 0 pwl(0 0 {tramp} 0.3)
rrefn REFNS REFN 5
vvcm VCMS 0 pwl(0 0 {tramp} 0.55)
rvcm VCMS VCM 20
vvcmi VCMIS 0 pwl(0 0 {tramp} 0.25)
rvcmi VCMIS VCMI 20
iref VSUPPLY IREF pwl(0 0 {tramp} 10u)

* INPUT AT MID-SCALE
rsp VCMS INP 25
rsn VCMS INN 25

* CLOCK, RANGE, DITHER OFF
* The clock buffer sits on the ramping supply, so CLK never stands above VDD.
vclk CLKS 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
xclk CLKS CLKD VSUPPLY 0 bench_buffer
rclk CLKD CLK 50
rfast VSUPPLY FAST {fast_range > 0.5 ? 1k : 1g}
rfastdown FAST 0 {fast_range > 0.5 ? 1g : 1k}
rdith DITHER 0 1k
rden DITHER_EN 0 1k

* RAMP TIME POINTS
* The SR latches of the comparators and the non-overlap latch power up balanced and regenerate
* while VDD passes about 0.3 to 0.9 V. A trapezoidal step that spans that regeneration sends
* the Newton iterates to NaN, so corners every 300 ps from 10 to 120 ns keep the steps short.
vramp_points RAMP_POINTS 0 pulse(0 1m {0.1*tramp} 300p 300p 300p 900p {ceil(1.1*tramp/900p)})
rramp_points RAMP_POINTS 0 1k

* CLOCK EDGE TIME POINTS
* The pulse source loses the end of some rising edges to rounding (the one at 1.1 us in the
* slow range), and the step then spans the whole edge. Corners every 100 ps around each
* rising edge bound that step.
vclock_points CLOCK_POINTS 0 pwl(0 0 {tclk/2-500p} 0 {tclk/2-400p} 1m {tclk/2-300p} 0
+ {tclk/2-200p} 1m {tclk/2-100p} 0 {tclk/2} 1m {tclk/2+100p} 0 {tclk/2+200p} 1m
+ {tclk/2+300p} 0 {tclk/2+400p} 1m {tclk/2+500p} 0 {tclk} 0) r=0
rclock_points CLOCK_POINTS 0 1k

* STAGE
xdut INP INN CLK FAST DITHER DITHER_EN REFP REFN VCM VCMI IREF OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 stage

* NEXT STAGE
rlp OUTP LP 100
xclp LP 0 cap_cmim w=16.28u l=16.28u
rln OUTN LN 100
xcln LN 0 cap_cmim w=16.28u l=16.28u

* KLU is set here, not for the whole project, because it breaks .noise.
.option method=trap reltol=5e-4 klu
.tran {tclk/200} {tstop} 0 {tclk/50}
.save v(lp) v(ln) v(xdut.ph2) v(vdd)

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(lp) v(ln) v(xdut.ph2) v(vdd)
.endc

.end
