keivo OTA: first-stage common mode and offset with mismatch

.include ../cells/ota.spice

* CONDITIONS
.param fast_range=1

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vvcm VCM 0 0.55
vvcmi VCMI 0 0.25
iref VDD IREF 10u
vfast FAST 0 {fast_range*vdd}

* BIAS AND OTA
xbias IREF FAST VCM VCMI BP BPC BNC BN BCM BCM BIASP VDD 0 bias
xota SP SN OUTP OUTN CMI BP BPC BNC BN 0 VDD 0 ota

* FEEDBACK AT DC
* Resistors in the ratio of Cf to Cs + Cd + Cp give the PH2 feedback factor of 0.17,
* and VX puts the summing nodes at VCMI when the outputs sit at VCM.
rfp OUTP SN 10meg
rfn OUTN SP 10meg
rip SP VX 2.1meg
rin SN VX 2.1meg
vx VX 0 {0.25 - 0.3*2.1/10}

* COMMON-MODE FEEDBACK AT DC
* The switched-capacitor CMFB settles to CMO = BCM + (output common mode - VCM).
bcm CMI 0 v=v(BCM) - v(VCM) + 0.5*(v(OUTP) + v(OUTN))

.control
op
let cm1 = 0.5*(v(xota.o1a) + v(xota.o1b))
let i2 = 0.5*(@n.xota.xmo1a.nsg13_lv_nmos[ids] + @n.xota.xmo2a.nsg13_lv_nmos[ids])
let itail = @n.xota.xmt.nsg13_lv_pmos[ids]
echo "stage1_cm_v = $&cm1"
let ratio = i2/itail
echo "stage2_ratio = $&ratio"
let offset = 1000*(v(SP) - v(SN))
echo "offset_mv = $&offset"
let cmerr = 1000*(0.5*(v(OUTP) + v(OUTN)) - 0.55)
echo "out_cm_error_mv = $&cmerr"
.endc

.end
