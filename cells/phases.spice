* GATES
.subckt phases_inv IN OUT VDD VSS wn=0.5u wp=1u l=0.13u
xmp OUT IN VDD VDD sg13_lv_pmos w={wp} l={l} ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmn OUT IN VSS VSS sg13_lv_nmos w={wn} l={l} ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends phases_inv

.subckt phases_nand2 A B OUT VDD VSS wn=1u wp=1u
xmpa OUT A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb OUT B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmna OUT A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends phases_nand2

.subckt phases_nor2 A B OUT VDD VSS wn=0.5u wp=2u
xmpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb OUT B mid VDD sg13_lv_pmos w={wp} l=0.13u ad={0.29u*wp} as={0.29u*wp} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmna OUT A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb OUT B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={0.29u*wn} as={0.29u*wn} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends phases_nor2

* An rppd and a MIM plate set the delay, so it moves with the resistor and
* capacitor corners (about 20%) rather than with the MOS corners.
.subckt phases_rcdelay IN OUT VDD VSS rlen=10u cside=10u
xbuffer IN buffered VDD VSS phases_inv wn=0.5u wp=1u
xdrive buffered drive VDD VSS phases_inv wn=1u wp=2u
xres drive ramp VSS rppd w=0.5u l={rlen} b=0
xcap ramp VSS cap_cmim w={cside} l={cside}
xsense ramp sensed VDD VSS phases_inv wn=0.5u wp=1u
xout sensed OUT VDD VSS phases_inv wn=1u wp=2u
.ends phases_rcdelay

.subckt phases CLK FAST PH1 PH1B PH1E PH1EB PH2 PH2B LATCH LATCHB DACEN DACENB VDD VSS

* CLOCK INPUT
xclkb CLK clk_b VDD VSS phases_inv wn=1u wp=2u
xclkt clk_b clk_t VDD VSS phases_inv wn=1u wp=2u
xfastb FAST fast_b VDD VSS phases_inv

* NON-OVERLAP LATCH
xnor1 clk_b ph2_late set1 VDD VSS phases_nor2
xnor2 clk_t ph1_late set2 VDD VSS phases_nor2

* PH1E AND PH1
xe1 set1 e1b VDD VSS phases_inv wn=1u wp=2u
xe2 e1b e1 VDD VSS phases_inv wn=2u wp=4u
xe3 e1 PH1EB VDD VSS phases_inv wn=4u wp=8u
xe4 PH1EB PH1E VDD VSS phases_inv wn=8u wp=16u
* PH1 follows PH1E by a loaded inverter pair, so the top plates open first
xd1 e1 d1b VDD VSS phases_inv wn=0.5u wp=1u
xcd1 d1b VSS cap_cmim w=3u l=3u
xd2 d1b d1 VDD VSS phases_inv wn=0.5u wp=1u
xcd2 d1 VSS cap_cmim w=3u l=3u
xp1 d1 ph1_int_b VDD VSS phases_inv wn=1u wp=2u
xp2 ph1_int_b ph1_int VDD VSS phases_inv wn=3u wp=6u
xp3 ph1_int PH1B VDD VSS phases_inv wn=6u wp=12u
xp4 ph1_int_b PH1 VDD VSS phases_inv wn=6u wp=12u
xnov1 ph1_int ph1_late VDD VSS phases_rcdelay rlen=14u cside=6u

* PH2
xq1 set2 q1b VDD VSS phases_inv wn=1u wp=2u
xq2 q1b ph2_int VDD VSS phases_inv wn=3u wp=6u
xq3 ph2_int PH2B VDD VSS phases_inv wn=6u wp=12u
xq4 q1b PH2 VDD VSS phases_inv wn=6u wp=12u
xnov2 ph2_int ph2_late VDD VSS phases_rcdelay rlen=14u cside=6u

* STROBE DELAY
xla ph2_int strobe_fast VDD VSS phases_rcdelay rlen=37u cside=10u
xlb strobe_fast strobe_slow VDD VSS phases_rcdelay rlen=72u cside=14u
xls1 strobe_fast FAST pick_fast VDD VSS phases_nand2
xls2 strobe_slow fast_b pick_slow VDD VSS phases_nand2
xls3 pick_fast pick_slow strobe VDD VSS phases_nand2
xlg ph2_int strobe latch_n VDD VSS phases_nand2 wn=2u wp=2u
xlo1 latch_n LATCH VDD VSS phases_inv wn=4u wp=8u
xlo2 LATCH LATCHB VDD VSS phases_inv wn=2u wp=4u

* DAC ENABLE DELAY
xda LATCH enable_fast VDD VSS phases_rcdelay rlen=13u cside=10u
xdb enable_fast enable_slow VDD VSS phases_rcdelay rlen=5u cside=10u
xds1 enable_fast FAST pick_enable_fast VDD VSS phases_nand2
xds2 enable_slow fast_b pick_enable_slow VDD VSS phases_nand2
xds3 pick_enable_fast pick_enable_slow enable VDD VSS phases_nand2
xdg ph2_int enable dacen_n VDD VSS phases_nand2 wn=2u wp=2u
xdo1 dacen_n DACEN VDD VSS phases_inv wn=4u wp=8u
xdo2 DACEN DACENB VDD VSS phases_inv wn=4u wp=8u

* WIRE LOAD
xw1 PH1 VSS cparasitic c=20f
xw2 PH1E VSS cparasitic c=30f
xw3 PH2 VSS cparasitic c=30f
xw4 PH2B VSS cparasitic c=20f
xw5 DACEN VSS cparasitic c=20f
xw6 DACENB VSS cparasitic c=20f
xw7 LATCH VSS cparasitic c=20f

.ends phases
