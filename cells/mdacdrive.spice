* GATES
.subckt mdacdrive_inv IN OUT VDD VSS wn=0.5u wp=1u
xmp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends mdacdrive_inv

.subckt mdacdrive_nand2 A B OUT VDD VSS wn=1u wp=1u
xmpa OUT A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb OUT B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmna OUT A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends mdacdrive_nand2

.subckt mdacdrive_nor2 A B OUT VDD VSS wn=1u wp=2u
xmpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb OUT B mid VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmna OUT A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb OUT B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends mdacdrive_nor2

* Transparent while CLK is high, holding while it is low
.subckt mdacdrive_latch D CLK CLKB Q VDD VSS
xpass_n store CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpass_p store CLKB D VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xinv store QB VDD VSS mdacdrive_inv
xout QB Q VDD VSS mdacdrive_inv wn=1u wp=2u
xkeep_n store CLKB Q VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep_p store CLK Q VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends mdacdrive_latch

.subckt mdacdrive D0 D1 D2 D3 D4 D5 D6 D7 DITHER DITHER_EN PH1 PH2 DACEN PH1B PH2B
+ REFP_GATE_P0 REFP_GATE_P1 REFP_GATE_P2 REFP_GATE_P3 REFP_GATE_P4 REFP_GATE_P5 REFP_GATE_P6 REFP_GATE_P7 REFN_GATE_P0 REFN_GATE_P1 REFN_GATE_P2 REFN_GATE_P3 REFN_GATE_P4 REFN_GATE_P5 REFN_GATE_P6 REFN_GATE_P7
+ REFP_GATE_N0 REFP_GATE_N1 REFP_GATE_N2 REFP_GATE_N3 REFP_GATE_N4 REFP_GATE_N5 REFP_GATE_N6 REFP_GATE_N7 REFN_GATE_N0 REFN_GATE_N1 REFN_GATE_N2 REFN_GATE_N3 REFN_GATE_N4 REFN_GATE_N5 REFN_GATE_N6 REFN_GATE_N7
+ DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
+ VDD VSS

* PHASE COMPLEMENTS
xph1b PH1 PH1B VDD VSS mdacdrive_inv wn=2u wp=4u
xph2b PH2 PH2B VDD VSS mdacdrive_inv wn=4u wp=8u
xdacenb DACEN dacen_b VDD VSS mdacdrive_inv wn=4u wp=8u

* DAC SWITCH DRIVERS
* Both switches of a unit are held open until DACEN, because the code is stale
* until the comparators have regenerated.
xcode_b0 D0 code_b0 VDD VSS mdacdrive_inv
xrefp_drive_p0 DACEN D0 REFP_GATE_P0 VDD VSS mdacdrive_nand2
xrefn_drive_p0 dacen_b D0 REFN_GATE_P0 VDD VSS mdacdrive_nor2
xrefp_drive_n0 DACEN code_b0 REFP_GATE_N0 VDD VSS mdacdrive_nand2
xrefn_drive_n0 dacen_b code_b0 REFN_GATE_N0 VDD VSS mdacdrive_nor2
xcode_b1 D1 code_b1 VDD VSS mdacdrive_inv
xrefp_drive_p1 DACEN D1 REFP_GATE_P1 VDD VSS mdacdrive_nand2
xrefn_drive_p1 dacen_b D1 REFN_GATE_P1 VDD VSS mdacdrive_nor2
xrefp_drive_n1 DACEN code_b1 REFP_GATE_N1 VDD VSS mdacdrive_nand2
xrefn_drive_n1 dacen_b code_b1 REFN_GATE_N1 VDD VSS mdacdrive_nor2
xcode_b2 D2 code_b2 VDD VSS mdacdrive_inv
xrefp_drive_p2 DACEN D2 REFP_GATE_P2 VDD VSS mdacdrive_nand2
xrefn_drive_p2 dacen_b D2 REFN_GATE_P2 VDD VSS mdacdrive_nor2
xrefp_drive_n2 DACEN code_b2 REFP_GATE_N2 VDD VSS mdacdrive_nand2
xrefn_drive_n2 dacen_b code_b2 REFN_GATE_N2 VDD VSS mdacdrive_nor2
xcode_b3 D3 code_b3 VDD VSS mdacdrive_inv
xrefp_drive_p3 DACEN D3 REFP_GATE_P3 VDD VSS mdacdrive_nand2
xrefn_drive_p3 dacen_b D3 REFN_GATE_P3 VDD VSS mdacdrive_nor2
xrefp_drive_n3 DACEN code_b3 REFP_GATE_N3 VDD VSS mdacdrive_nand2
xrefn_drive_n3 dacen_b code_b3 REFN_GATE_N3 VDD VSS mdacdrive_nor2
xcode_b4 D4 code_b4 VDD VSS mdacdrive_inv
xrefp_drive_p4 DACEN D4 REFP_GATE_P4 VDD VSS mdacdrive_nand2
xrefn_drive_p4 dacen_b D4 REFN_GATE_P4 VDD VSS mdacdrive_nor2
xrefp_drive_n4 DACEN code_b4 REFP_GATE_N4 VDD VSS mdacdrive_nand2
xrefn_drive_n4 dacen_b code_b4 REFN_GATE_N4 VDD VSS mdacdrive_nor2
xcode_b5 D5 code_b5 VDD VSS mdacdrive_inv
xrefp_drive_p5 DACEN D5 REFP_GATE_P5 VDD VSS mdacdrive_nand2
xrefn_drive_p5 dacen_b D5 REFN_GATE_P5 VDD VSS mdacdrive_nor2
xrefp_drive_n5 DACEN code_b5 REFP_GATE_N5 VDD VSS mdacdrive_nand2
xrefn_drive_n5 dacen_b code_b5 REFN_GATE_N5 VDD VSS mdacdrive_nor2
xcode_b6 D6 code_b6 VDD VSS mdacdrive_inv
xrefp_drive_p6 DACEN D6 REFP_GATE_P6 VDD VSS mdacdrive_nand2
xrefn_drive_p6 dacen_b D6 REFN_GATE_P6 VDD VSS mdacdrive_nor2
xrefp_drive_n6 DACEN code_b6 REFP_GATE_N6 VDD VSS mdacdrive_nand2
xrefn_drive_n6 dacen_b code_b6 REFN_GATE_N6 VDD VSS mdacdrive_nor2
xcode_b7 D7 code_b7 VDD VSS mdacdrive_inv
xrefp_drive_p7 DACEN D7 REFP_GATE_P7 VDD VSS mdacdrive_nand2
xrefn_drive_p7 dacen_b D7 REFN_GATE_P7 VDD VSS mdacdrive_nor2
xrefp_drive_n7 DACEN code_b7 REFP_GATE_N7 VDD VSS mdacdrive_nand2
xrefn_drive_n7 dacen_b code_b7 REFN_GATE_N7 VDD VSS mdacdrive_nor2

* DITHER LATCHES
xdither_latch DITHER PH1 PH1B dither_q VDD VSS mdacdrive_latch
xenable_latch DITHER_EN PH1 PH1B dither_en_q VDD VSS mdacdrive_latch
xdither_qb dither_q dither_qb VDD VSS mdacdrive_inv
xselect_high dither_en_q dither_q select_high_b VDD VSS mdacdrive_nand2
xselect_low dither_en_q dither_qb select_low_b VDD VSS mdacdrive_nand2
xselect_high_i select_high_b select_high VDD VSS mdacdrive_inv
xselect_low_i select_low_b select_low VDD VSS mdacdrive_inv

* DITHER SWITCH DRIVERS
* The dither plates stay on VCM through PH2 while the latched enable is low.
xhold_drive PH1B dither_en_q DITHER_HOLD VDD VSS mdacdrive_nand2
xditp_drive_p PH2 select_high DITHER_REFP_GATE_P VDD VSS mdacdrive_nand2
xditn_drive_p PH2B select_low_b DITHER_REFN_GATE_P VDD VSS mdacdrive_nor2
xditp_drive_n PH2 select_low DITHER_REFP_GATE_N VDD VSS mdacdrive_nand2
xditn_drive_n PH2B select_high_b DITHER_REFN_GATE_N VDD VSS mdacdrive_nor2

* WIRE LOAD
* Each switch gate runs about 30 um to the array.
xw1 DACEN VSS cparasitic c=20f
xw2 dacen_b VSS cparasitic c=20f
xw3 PH2B VSS cparasitic c=15f
xw4 REFP_GATE_P0 VSS cparasitic c=3f
xw5 REFP_GATE_P1 VSS cparasitic c=3f
xw6 REFP_GATE_P2 VSS cparasitic c=3f
xw7 REFP_GATE_P3 VSS cparasitic c=3f
xw8 REFP_GATE_P4 VSS cparasitic c=3f
xw9 REFP_GATE_P5 VSS cparasitic c=3f
xw10 REFP_GATE_P6 VSS cparasitic c=3f
xw11 REFP_GATE_P7 VSS cparasitic c=3f
xw12 REFN_GATE_P0 VSS cparasitic c=3f
xw13 REFN_GATE_P1 VSS cparasitic c=3f
xw14 REFN_GATE_P2 VSS cparasitic c=3f
xw15 REFN_GATE_P3 VSS cparasitic c=3f
xw16 REFN_GATE_P4 VSS cparasitic c=3f
xw17 REFN_GATE_P5 VSS cparasitic c=3f
xw18 REFN_GATE_P6 VSS cparasitic c=3f
xw19 REFN_GATE_P7 VSS cparasitic c=3f
xw20 REFP_GATE_N0 VSS cparasitic c=3f
xw21 REFP_GATE_N1 VSS cparasitic c=3f
xw22 REFP_GATE_N2 VSS cparasitic c=3f
xw23 REFP_GATE_N3 VSS cparasitic c=3f
xw24 REFP_GATE_N4 VSS cparasitic c=3f
xw25 REFP_GATE_N5 VSS cparasitic c=3f
xw26 REFP_GATE_N6 VSS cparasitic c=3f
xw27 REFP_GATE_N7 VSS cparasitic c=3f
xw28 REFN_GATE_N0 VSS cparasitic c=3f
xw29 REFN_GATE_N1 VSS cparasitic c=3f
xw30 REFN_GATE_N2 VSS cparasitic c=3f
xw31 REFN_GATE_N3 VSS cparasitic c=3f
xw32 REFN_GATE_N4 VSS cparasitic c=3f
xw33 REFN_GATE_N5 VSS cparasitic c=3f
xw34 REFN_GATE_N6 VSS cparasitic c=3f
xw35 REFN_GATE_N7 VSS cparasitic c=3f
xw36 DITHER_REFP_GATE_P VSS cparasitic c=3f
xw37 DITHER_REFN_GATE_P VSS cparasitic c=3f
xw38 DITHER_REFP_GATE_N VSS cparasitic c=3f
xw39 DITHER_REFN_GATE_N VSS cparasitic c=3f
xw40 DITHER_HOLD VSS cparasitic c=3f

.ends mdacdrive
