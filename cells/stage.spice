.subckt stage INP INN CLK FAST DITHER DITHER_EN REFP REFN VCM VCMI IREF OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS

* CLOCKING
xph CLK FAST PH1 PH1B PH1E PH1EB PH2 PH2B LATCH LATCHB DACEN DACENB VDD VSS phases

* SAMPLING GATES
xbootp INP GATEP PH1 VDD VSS bootstrap
xbootn INN GATEN PH1 VDD VSS bootstrap

* BIAS
xbias IREF FAST VCM VCMI BP BPC BNC BN BCM BCM BIASP VDD VSS bias

* FLASH
xflash INP INN GATEP GATEN REFP REFN VCMI PH1E PH2 LATCH FAST BIASP
+ D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS flash

* MDAC, loops closed here
xmdac INP INN GATEP GATEN OUTP OUTN OUTP OUTN CMI CMI PH1 ph1_b PH1E PH2 ph2_b
+ refp_gate_p0 refp_gate_p1 refp_gate_p2 refp_gate_p3 refp_gate_p4 refp_gate_p5 refp_gate_p6 refp_gate_p7 refn_gate_p0 refn_gate_p1 refn_gate_p2 refn_gate_p3 refn_gate_p4 refn_gate_p5 refn_gate_p6 refn_gate_p7
+ refp_gate_n0 refp_gate_n1 refp_gate_n2 refp_gate_n3 refp_gate_n4 refp_gate_n5 refp_gate_n6 refp_gate_n7 refn_gate_n0 refn_gate_n1 refn_gate_n2 refn_gate_n3 refn_gate_n4 refn_gate_n5 refn_gate_n6 refn_gate_n7
+ dither_refp_gate_p dither_refn_gate_p dither_refp_gate_n dither_refn_gate_n dither_hold
+ REFP REFN VCM VCMI BP BPC BNC BN BCM VDD VSS mdac
xdrive D0 D1 D2 D3 D4 D5 D6 D7 DITHER DITHER_EN PH1 PH2 DACEN ph1_b ph2_b
+ refp_gate_p0 refp_gate_p1 refp_gate_p2 refp_gate_p3 refp_gate_p4 refp_gate_p5 refp_gate_p6 refp_gate_p7 refn_gate_p0 refn_gate_p1 refn_gate_p2 refn_gate_p3 refn_gate_p4 refn_gate_p5 refn_gate_p6 refn_gate_p7
+ refp_gate_n0 refp_gate_n1 refp_gate_n2 refp_gate_n3 refp_gate_n4 refp_gate_n5 refp_gate_n6 refp_gate_n7 refn_gate_n0 refn_gate_n1 refn_gate_n2 refn_gate_n3 refn_gate_n4 refn_gate_n5 refn_gate_n6 refn_gate_n7
+ dither_refp_gate_p dither_refn_gate_p dither_refp_gate_n dither_refn_gate_n dither_hold
+ VDD VSS mdacdrive

* WIRING BETWEEN BLOCKS
* Estimates for a 150 um x 250 um floor plan, 0.1 fF/um of Metal2 to Metal4.
xw_gatep GATEP VSS cparasitic c=25f
xw_gaten GATEN VSS cparasitic c=25f
xw_inp INP VSS cparasitic c=20f
xw_inn INN VSS cparasitic c=20f
xw_ph1 PH1 VSS cparasitic c=20f
xw_ph1e PH1E VSS cparasitic c=25f
xw_ph2 PH2 VSS cparasitic c=25f
xw_latch LATCH VSS cparasitic c=15f
xw_dacen DACEN VSS cparasitic c=15f
xw_d0 D0 VSS cparasitic c=10f
xw_d1 D1 VSS cparasitic c=10f
xw_d2 D2 VSS cparasitic c=10f
xw_d3 D3 VSS cparasitic c=10f
xw_d4 D4 VSS cparasitic c=10f
xw_d5 D5 VSS cparasitic c=10f
xw_d6 D6 VSS cparasitic c=10f
xw_d7 D7 VSS cparasitic c=10f
xw_refp REFP VSS cparasitic c=20f
xw_refn REFN VSS cparasitic c=20f
xw_vcmi VCMI VSS cparasitic c=15f
xw_biasp BIASP VSS cparasitic c=10f
.ends stage
