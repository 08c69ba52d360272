* GATES
.subckt mdac_inv IN OUT VDD VSS wn=0.5u wp=1u
xmp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends mdac_inv

.subckt mdac_nand2 A B OUT VDD VSS wn=1u wp=1u
xmpa OUT A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb OUT B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmna OUT A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends mdac_nand2

.subckt mdac_nor2 A B OUT VDD VSS wn=1u wp=2u
xmpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb OUT B mid VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmna OUT A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb OUT B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends mdac_nor2

* Transparent while CLK is high, holding while it is low
.subckt mdac_latch D CLK CLKB Q VDD VSS
xpass_n store CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpass_p store CLKB D VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xinv store QB VDD VSS mdac_inv
xout QB Q VDD VSS mdac_inv wn=1u wp=2u
xkeep_n store CLKB Q VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep_p store CLK Q VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends mdac_latch

.subckt mdac INP INN GATEP GATEN OUTP OUTN FBP FBN CMO CMI D0 D1 D2 D3 D4 D5 D6 D7
+ DITHER DITHER_EN PH1 PH1E PH2 DACEN REFP REFN VCM VCMI BP BPC BNC BN BCM VDD VSS

* PHASE COMPLEMENTS
xph1b PH1 ph1_b VDD VSS mdac_inv wn=2u wp=4u
xph2b PH2 ph2_b VDD VSS mdac_inv wn=4u wp=8u
xdacenb DACEN dacen_b VDD VSS mdac_inv wn=4u wp=8u

* AMPLIFIER AND COMMON-MODE LOOP
* The array inverts, so each summing node drives the opposite OTA input and its
* feedback capacitor returns from the output of its own side.
xota sum_n sum_p OUTP OUTN CMI BP BPC BNC BN VDD VSS ota
xcmfb OUTP OUTN CMO VCM PH1 PH2 BCM VDD VSS cmfb

* SAMPLING CAPACITORS
* Each 150 fF unit is two 7.02 um squares, the same cell as the dither unit, so
* the dither ratio is exactly one half, perimeter included, at every cap corner.
xcs_p0a sum_p plate_p0 cap_cmim w=7.02u l=7.02u
xcs_p0b sum_p plate_p0 cap_cmim w=7.02u l=7.02u
xcs_p1a sum_p plate_p1 cap_cmim w=7.02u l=7.02u
xcs_p1b sum_p plate_p1 cap_cmim w=7.02u l=7.02u
xcs_p2a sum_p plate_p2 cap_cmim w=7.02u l=7.02u
xcs_p2b sum_p plate_p2 cap_cmim w=7.02u l=7.02u
xcs_p3a sum_p plate_p3 cap_cmim w=7.02u l=7.02u
xcs_p3b sum_p plate_p3 cap_cmim w=7.02u l=7.02u
xcs_p4a sum_p plate_p4 cap_cmim w=7.02u l=7.02u
xcs_p4b sum_p plate_p4 cap_cmim w=7.02u l=7.02u
xcs_p5a sum_p plate_p5 cap_cmim w=7.02u l=7.02u
xcs_p5b sum_p plate_p5 cap_cmim w=7.02u l=7.02u
xcs_p6a sum_p plate_p6 cap_cmim w=7.02u l=7.02u
xcs_p6b sum_p plate_p6 cap_cmim w=7.02u l=7.02u
xcs_p7a sum_p plate_p7 cap_cmim w=7.02u l=7.02u
xcs_p7b sum_p plate_p7 cap_cmim w=7.02u l=7.02u
xcs_n0a sum_n plate_n0 cap_cmim w=7.02u l=7.02u
xcs_n0b sum_n plate_n0 cap_cmim w=7.02u l=7.02u
xcs_n1a sum_n plate_n1 cap_cmim w=7.02u l=7.02u
xcs_n1b sum_n plate_n1 cap_cmim w=7.02u l=7.02u
xcs_n2a sum_n plate_n2 cap_cmim w=7.02u l=7.02u
xcs_n2b sum_n plate_n2 cap_cmim w=7.02u l=7.02u
xcs_n3a sum_n plate_n3 cap_cmim w=7.02u l=7.02u
xcs_n3b sum_n plate_n3 cap_cmim w=7.02u l=7.02u
xcs_n4a sum_n plate_n4 cap_cmim w=7.02u l=7.02u
xcs_n4b sum_n plate_n4 cap_cmim w=7.02u l=7.02u
xcs_n5a sum_n plate_n5 cap_cmim w=7.02u l=7.02u
xcs_n5b sum_n plate_n5 cap_cmim w=7.02u l=7.02u
xcs_n6a sum_n plate_n6 cap_cmim w=7.02u l=7.02u
xcs_n6b sum_n plate_n6 cap_cmim w=7.02u l=7.02u
xcs_n7a sum_n plate_n7 cap_cmim w=7.02u l=7.02u
xcs_n7b sum_n plate_n7 cap_cmim w=7.02u l=7.02u

* DITHER CAPACITORS
xcd_p sum_p dither_plate_p cap_cmim w=7.02u l=7.02u
xcd_n sum_n dither_plate_n cap_cmim w=7.02u l=7.02u

* FEEDBACK CAPACITORS
xcf_p0 sum_p feedback_plate_p cap_cmim w=7.02u l=7.02u
xcf_p1 sum_p feedback_plate_p cap_cmim w=7.02u l=7.02u
xcf_p2 sum_p feedback_plate_p cap_cmim w=7.02u l=7.02u
xcf_p3 sum_p feedback_plate_p cap_cmim w=7.02u l=7.02u
xcf_n0 sum_n feedback_plate_n cap_cmim w=7.02u l=7.02u
xcf_n1 sum_n feedback_plate_n cap_cmim w=7.02u l=7.02u
xcf_n2 sum_n feedback_plate_n cap_cmim w=7.02u l=7.02u
xcf_n3 sum_n feedback_plate_n cap_cmim w=7.02u l=7.02u

* SAMPLING SWITCHES
* Bottom plates follow the input on the boosted gates, and open after PH1E.
xsample_p0 plate_p0 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p1 plate_p1 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p2 plate_p2 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p3 plate_p3 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p4 plate_p4 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p5 plate_p5 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p6 plate_p6 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_p7 plate_p7 GATEP INP VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n0 plate_n0 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n1 plate_n1 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n2 plate_n2 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n3 plate_n3 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n4 plate_n4 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n5 plate_n5 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n6 plate_n6 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xsample_n7 plate_n7 GATEN INN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* TOP-PLATE SWITCHES
* 24 um keeps the top-plate time constant near 0.17 ns at ss, inside the 0.3 ns lead of
* PH1E, and its junction and overlap stay off the summing node, where they cost noise.
xtop_p sum_p PH1E VCMI VSS sg13_lv_nmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xtop_n sum_n PH1E VCMI VSS sg13_lv_nmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u

* DAC SWITCH DRIVERS
* Both switches of a unit are held open until DACEN, because the code is stale
* until the comparators have regenerated.
xcode_b0 D0 code_b0 VDD VSS mdac_inv
xrefp_drive_p0 DACEN D0 refp_gate_p0 VDD VSS mdac_nand2
xrefn_drive_p0 dacen_b D0 refn_gate_p0 VDD VSS mdac_nor2
xrefp_drive_n0 DACEN code_b0 refp_gate_n0 VDD VSS mdac_nand2
xrefn_drive_n0 dacen_b code_b0 refn_gate_n0 VDD VSS mdac_nor2
xcode_b1 D1 code_b1 VDD VSS mdac_inv
xrefp_drive_p1 DACEN D1 refp_gate_p1 VDD VSS mdac_nand2
xrefn_drive_p1 dacen_b D1 refn_gate_p1 VDD VSS mdac_nor2
xrefp_drive_n1 DACEN code_b1 refp_gate_n1 VDD VSS mdac_nand2
xrefn_drive_n1 dacen_b code_b1 refn_gate_n1 VDD VSS mdac_nor2
xcode_b2 D2 code_b2 VDD VSS mdac_inv
xrefp_drive_p2 DACEN D2 refp_gate_p2 VDD VSS mdac_nand2
xrefn_drive_p2 dacen_b D2 refn_gate_p2 VDD VSS mdac_nor2
xrefp_drive_n2 DACEN code_b2 refp_gate_n2 VDD VSS mdac_nand2
xrefn_drive_n2 dacen_b code_b2 refn_gate_n2 VDD VSS mdac_nor2
xcode_b3 D3 code_b3 VDD VSS mdac_inv
xrefp_drive_p3 DACEN D3 refp_gate_p3 VDD VSS mdac_nand2
xrefn_drive_p3 dacen_b D3 refn_gate_p3 VDD VSS mdac_nor2
xrefp_drive_n3 DACEN code_b3 refp_gate_n3 VDD VSS mdac_nand2
xrefn_drive_n3 dacen_b code_b3 refn_gate_n3 VDD VSS mdac_nor2
xcode_b4 D4 code_b4 VDD VSS mdac_inv
xrefp_drive_p4 DACEN D4 refp_gate_p4 VDD VSS mdac_nand2
xrefn_drive_p4 dacen_b D4 refn_gate_p4 VDD VSS mdac_nor2
xrefp_drive_n4 DACEN code_b4 refp_gate_n4 VDD VSS mdac_nand2
xrefn_drive_n4 dacen_b code_b4 refn_gate_n4 VDD VSS mdac_nor2
xcode_b5 D5 code_b5 VDD VSS mdac_inv
xrefp_drive_p5 DACEN D5 refp_gate_p5 VDD VSS mdac_nand2
xrefn_drive_p5 dacen_b D5 refn_gate_p5 VDD VSS mdac_nor2
xrefp_drive_n5 DACEN code_b5 refp_gate_n5 VDD VSS mdac_nand2
xrefn_drive_n5 dacen_b code_b5 refn_gate_n5 VDD VSS mdac_nor2
xcode_b6 D6 code_b6 VDD VSS mdac_inv
xrefp_drive_p6 DACEN D6 refp_gate_p6 VDD VSS mdac_nand2
xrefn_drive_p6 dacen_b D6 refn_gate_p6 VDD VSS mdac_nor2
xrefp_drive_n6 DACEN code_b6 refp_gate_n6 VDD VSS mdac_nand2
xrefn_drive_n6 dacen_b code_b6 refn_gate_n6 VDD VSS mdac_nor2
xcode_b7 D7 code_b7 VDD VSS mdac_inv
xrefp_drive_p7 DACEN D7 refp_gate_p7 VDD VSS mdac_nand2
xrefn_drive_p7 dacen_b D7 refn_gate_p7 VDD VSS mdac_nor2
xrefp_drive_n7 DACEN code_b7 refp_gate_n7 VDD VSS mdac_nand2
xrefn_drive_n7 dacen_b code_b7 refn_gate_n7 VDD VSS mdac_nor2

* DAC SWITCHES
xrefp_p0 plate_p0 refp_gate_p0 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p0 plate_p0 refn_gate_p0 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p1 plate_p1 refp_gate_p1 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p1 plate_p1 refn_gate_p1 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p2 plate_p2 refp_gate_p2 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p2 plate_p2 refn_gate_p2 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p3 plate_p3 refp_gate_p3 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p3 plate_p3 refn_gate_p3 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p4 plate_p4 refp_gate_p4 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p4 plate_p4 refn_gate_p4 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p5 plate_p5 refp_gate_p5 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p5 plate_p5 refn_gate_p5 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p6 plate_p6 refp_gate_p6 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p6 plate_p6 refn_gate_p6 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p7 plate_p7 refp_gate_p7 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p7 plate_p7 refn_gate_p7 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n0 plate_n0 refp_gate_n0 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n0 plate_n0 refn_gate_n0 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n1 plate_n1 refp_gate_n1 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n1 plate_n1 refn_gate_n1 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n2 plate_n2 refp_gate_n2 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n2 plate_n2 refn_gate_n2 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n3 plate_n3 refp_gate_n3 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n3 plate_n3 refn_gate_n3 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n4 plate_n4 refp_gate_n4 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n4 plate_n4 refn_gate_n4 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n5 plate_n5 refp_gate_n5 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n5 plate_n5 refn_gate_n5 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n6 plate_n6 refp_gate_n6 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n6 plate_n6 refn_gate_n6 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n7 plate_n7 refp_gate_n7 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n7 plate_n7 refn_gate_n7 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* DITHER LATCHES
xdither_latch DITHER PH1 ph1_b dither_q VDD VSS mdac_latch
xenable_latch DITHER_EN PH1 ph1_b dither_en_q VDD VSS mdac_latch
xdither_qb dither_q dither_qb VDD VSS mdac_inv
xselect_high dither_en_q dither_q select_high_b VDD VSS mdac_nand2
xselect_low dither_en_q dither_qb select_low_b VDD VSS mdac_nand2
xselect_high_i select_high_b select_high VDD VSS mdac_inv
xselect_low_i select_low_b select_low VDD VSS mdac_inv

* DITHER SWITCH DRIVERS
* The dither plates stay on VCM through PH2 while the latched enable is low.
xhold_drive ph1_b dither_en_q dither_hold VDD VSS mdac_nand2
xditp_drive_p PH2 select_high dither_refp_gate_p VDD VSS mdac_nand2
xditn_drive_p ph2_b select_low_b dither_refn_gate_p VDD VSS mdac_nor2
xditp_drive_n PH2 select_low dither_refp_gate_n VDD VSS mdac_nand2
xditn_drive_n ph2_b select_high_b dither_refn_gate_n VDD VSS mdac_nor2

* DITHER SWITCHES
xdither_refp_p dither_plate_p dither_refp_gate_p REFP VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdither_refn_p dither_plate_p dither_refn_gate_p REFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdither_hold_p dither_plate_p dither_hold VCM VSS sg13_lv_nmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; long channel passes VCM at ss
xdither_refp_n dither_plate_n dither_refp_gate_n REFP VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdither_refn_n dither_plate_n dither_refn_gate_n REFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdither_hold_n dither_plate_n dither_hold VCM VSS sg13_lv_nmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; long channel passes VCM at ss

* FEEDBACK RESET AND SERIES SWITCHES
* The output plates rest on VCM in PH1 and meet the outputs only in PH2, so the
* open-loop OTA output in PH1 never reaches the residue.
xreset_p feedback_plate_p PH1 VCM VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xseries_n_p feedback_plate_p PH2 FBP VSS sg13_lv_nmos w=30u l=0.5u ad=8.7p as=8.7p pd=60.58u ps=60.58u ; 0.5 um length carries the mid-rail output at ss
xseries_p_p feedback_plate_p ph2_b FBP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xreset_n feedback_plate_n PH1 VCM VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xseries_n_n feedback_plate_n PH2 FBN VSS sg13_lv_nmos w=30u l=0.5u ad=8.7p as=8.7p pd=60.58u ps=60.58u ; 0.5 um length carries the mid-rail output at ss
xseries_p_n feedback_plate_n ph2_b FBN VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* OUTPUT SHORT
xshort_n OUTP PH1 OUTN VSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xshort_p OUTP ph1_b OUTN VDD sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* REFERENCE DECOUPLING
xdecouple_refp1 REFP VSS cap_cmim w=25u l=25u
xdecouple_refp2 REFP VSS cap_cmim w=25u l=25u
xdecouple_refn1 REFN VSS cap_cmim w=25u l=25u
xdecouple_refn2 REFN VSS cap_cmim w=25u l=25u
xdecouple_vcmi VCMI VSS cap_cmim w=25u l=25u
xdecouple_vcm VCM VSS cap_cmim w=15u l=15u

* WIRE LOAD
xw1 sum_p VSS cparasitic c=30f
xw2 sum_n VSS cparasitic c=30f
xw3 plate_p0 VSS cparasitic c=4f
xw4 plate_p1 VSS cparasitic c=4f
xw5 plate_p2 VSS cparasitic c=4f
xw6 plate_p3 VSS cparasitic c=4f
xw7 plate_p4 VSS cparasitic c=4f
xw8 plate_p5 VSS cparasitic c=4f
xw9 plate_p6 VSS cparasitic c=4f
xw10 plate_p7 VSS cparasitic c=4f
xw11 dither_plate_p VSS cparasitic c=4f
xw12 feedback_plate_p VSS cparasitic c=8f
xw13 plate_n0 VSS cparasitic c=4f
xw14 plate_n1 VSS cparasitic c=4f
xw15 plate_n2 VSS cparasitic c=4f
xw16 plate_n3 VSS cparasitic c=4f
xw17 plate_n4 VSS cparasitic c=4f
xw18 plate_n5 VSS cparasitic c=4f
xw19 plate_n6 VSS cparasitic c=4f
xw20 plate_n7 VSS cparasitic c=4f
xw21 dither_plate_n VSS cparasitic c=4f
xw22 feedback_plate_n VSS cparasitic c=8f
xw23 OUTP VSS cparasitic c=25f
xw24 OUTN VSS cparasitic c=25f
xw25 REFP VSS cparasitic c=40f
xw26 REFN VSS cparasitic c=40f
xw27 VCMI VSS cparasitic c=20f
xw28 PH1E VSS cparasitic c=30f
xw29 DACEN VSS cparasitic c=20f
xw30 dacen_b VSS cparasitic c=20f
xw31 ph2_b VSS cparasitic c=15f

.ends mdac

.include ota.spice
.include cmfb.spice
