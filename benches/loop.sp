keivo MDAC in PH2: differential and common-mode loop gain

* CONDITIONS
.param fast_range=1
.param in_ph1=0

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vrefp REFPS 0 0.8
rrefp REFPS REFP 5
vrefn REFNS 0 0.3
rrefn REFNS REFN 5
vvcm VCMS 0 0.55
rvcm VCMS VCM 20
vvcmi VCMIS 0 0.25
rvcmi VCMIS VCMI 20
iref VDD IREF 10u
vfast FAST 0 {fast_range*vdd}

* PHASES HELD IN PH2
vph1 PH1 0 {in_ph1*vdd}
vph1e PH1E 0 {in_ph1*vdd}
vph2 PH2 0 {(1 - in_ph1)*vdd}
vdacen DACEN 0 {(1 - in_ph1)*vdd}
vgatep GATEP 0 0
vgaten GATEN 0 0
rinp VCMS INP 25
rinn VCMS INN 25

* CODE AND DITHER
* Mid-scale code (k = 0), dither units held at VCM. The dither latches hold in PH2
* and have no DC state of their own, so 1 kohm on each store node picks the disabled one.
rhold_enable xdrive.xenable_latch.store 0 1k
rhold_dither xdrive.xdither_latch.store 0 1k
vd0 D0 0 {vdd}
vd1 D1 0 {vdd}
vd2 D2 0 {vdd}
vd3 D3 0 {vdd}
vd4 D4 0 0
vd5 D5 0 0
vd6 D6 0 0
vd7 D7 0 0
vdither DITHER 0 0
vdithen DITHER_EN 0 0

* BIAS, MDAC AND ITS DRIVERS
xbias IREF FAST VCM VCMI BP BPC BNC BN BCM BCMR BIASP VDD 0 bias
xdut INP INN GATEP GATEN OUTP OUTN FBP FBN CMO CMI PH1 PH1B PH1E PH2 PH2B
+ REFP_GATE_P0 REFP_GATE_P1 REFP_GATE_P2 REFP_GATE_P3 REFP_GATE_P4 REFP_GATE_P5 REFP_GATE_P6 REFP_GATE_P7 REFN_GATE_P0 REFN_GATE_P1 REFN_GATE_P2 REFN_GATE_P3 REFN_GATE_P4 REFN_GATE_P5 REFN_GATE_P6 REFN_GATE_P7
+ REFP_GATE_N0 REFP_GATE_N1 REFP_GATE_N2 REFP_GATE_N3 REFP_GATE_N4 REFP_GATE_N5 REFP_GATE_N6 REFP_GATE_N7 REFN_GATE_N0 REFN_GATE_N1 REFN_GATE_N2 REFN_GATE_N3 REFN_GATE_N4 REFN_GATE_N5 REFN_GATE_N6 REFN_GATE_N7
+ DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
+ REFP REFN VCM VCMI BP BPC BNC BN BCM VDD 0 mdac
xdrive D0 D1 D2 D3 D4 D5 D6 D7 DITHER DITHER_EN PH1 PH2 DACEN PH1B PH2B
+ REFP_GATE_P0 REFP_GATE_P1 REFP_GATE_P2 REFP_GATE_P3 REFP_GATE_P4 REFP_GATE_P5 REFP_GATE_P6 REFP_GATE_P7 REFN_GATE_P0 REFN_GATE_P1 REFN_GATE_P2 REFN_GATE_P3 REFN_GATE_P4 REFN_GATE_P5 REFN_GATE_P6 REFN_GATE_P7
+ REFP_GATE_N0 REFP_GATE_N1 REFP_GATE_N2 REFP_GATE_N3 REFP_GATE_N4 REFP_GATE_N5 REFP_GATE_N6 REFP_GATE_N7 REFN_GATE_N0 REFN_GATE_N1 REFN_GATE_N2 REFN_GATE_N3 REFN_GATE_N4 REFN_GATE_N5 REFN_GATE_N6 REFN_GATE_N7
+ DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
+ VDD 0 mdacdrive

* NEXT STAGE
rlp OUTP LP 100
xclp LP 0 cap_cmim w=16.28u l=16.28u
rln OUTN LN 100
xcln LN 0 cap_cmim w=16.28u l=16.28u

* DC LEVELS OF THE FLOATING NODES
* In PH2 the summing nodes hold the charge left by the PH1 reset to VCMI, and CMO sits
* at BCM + (output common mode - VCM) once the refresh capacitors have settled. Neither
* has a DC path here, so the bench gives each its settled level through 10 Mohm. With
* 1.5 pF on a summing node and 0.5 pF on CMO the corners lie below 35 kHz, three decades
* under either crossover. The summing nodes go to VCMI alone (no DC feedback), so the
* differential operating point is the offset-free one that the PH1 reset leaves.
rsump xdut.sum_p VCMIS 10meg
rsumn xdut.sum_n VCMIS 10meg
bcmo CMOS 0 v=v(BCM) - v(VCM) + 0.5*(v(OUTP) + v(OUTN))
rcmo CMOS CMO 10meg

* LOOP BREAKS
* Middlebrook's voltage and current injection at FBP/FBN, at CMO/CMI and at BCM/BCMR. All
* are exact with the real loading on each side, which matters at CMI, where the gate load
* of the second-stage PMOS is larger than the CMFB source.
vyp OUTP MP 0
vxp MP FBP 0 ac 0
izp 0 MP 0 ac 0
vyn OUTN MN 0
vxn MN FBN 0 ac 0
izn 0 MN 0 ac 0
vyc CMO MC 0
vxc MC CMI 0 ac 0
izc 0 MC 0 ac 0
vyr BCM MR 0
vxr MR BCMR 0 ac 0
izr 0 MR 0 ac 0

.control
op

* DIFFERENTIAL, VOLTAGE INJECTION
alter vxp ac = 0.5
alter vxn ac = -0.5
ac dec 40 100 10g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
let aota = db((v(outp) - v(outn))/(v(xdut.sum_p) - v(xdut.sum_n)))
meas ac a0 find aota at=100

* DIFFERENTIAL, CURRENT INJECTION
alter vxp ac = 0
alter vxn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 100 10g
let ti = -(i(vyp) - i(vyn))/(i(vxp) - i(vxn))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
let pm = 180 + phu
let ugf = fu/1e6

* COMMON MODE, VOLTAGE INJECTION
alter izp ac = 0
alter izn ac = 0
alter vxc ac = 1
ac dec 40 100 10g
let tvc = -v(cmo)/v(cmi)

* COMMON MODE, CURRENT INJECTION
alter vxc ac = 0
alter izc ac = 1
ac dec 40 100 10g
let tic = -i(vyc)/i(vxc)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fuc when tcdb=0 fall=last
meas ac phuc find tcph when tcdb=0 fall=last
let cmpm = 180 + phuc

* FIGURES
let gain = ac1.a0
echo "pm_deg = $&ac2.pm"
echo "cm_pm_deg = $&cmpm"
echo "ugf_mhz = $&ac2.ugf"
echo "dc_gain_db = $&gain"

* BCM REPLICA LOOP IN PH1
* In PH1 the CMFB's refresh capacitors hang on BCM, which lowers the loop's second pole,
* so the replica loop is measured there.
* The phases come from a parameter and the circuit is parsed again, because altering
* the phase sources in place left an operating point that failed at ss in the slow range.
alterparam in_ph1=1
reset
alter vxr ac = 1
ac dec 40 100 10g
let tvr = -v(bcm)/v(bcmr)
alter vxr ac = 0
alter izr ac = 1
ac dec 40 100 10g
let tir = -i(vyr)/i(vxr)
let tr = (ac5.tvr*tir - 1)/(ac5.tvr + tir + 2)
let trdb = db(tr)
let trph = 180/pi*cph(tr)
meas ac fur when trdb=0 fall=last
meas ac phur find trph when trdb=0 fall=last
let reppm = 180 + phur
let repgain = trdb[0]
let repugf = fur/1e6
echo "replica_pm_deg = $&reppm"
echo "replica_ugf_mhz = $&repugf"
echo "replica_dc_gain_db = $&repgain"
.endc

.end
