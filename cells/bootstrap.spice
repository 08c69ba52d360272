.subckt bootstrap VIN GATE PH1 VDD VSS

* PHASE INVERTER
xinvp ph1_b PH1 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xinvn ph1_b PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* BOOST CAPACITOR
* 2 pF against about 0.5 pF of switch gates and wiring
xcboot top bottom cap_cmim w=36.5u l=36.5u

* PRECHARGE IN PH2
* The charge device sits with its well on the boosted plate and takes GATE as its
* gate, so it is off while GATE follows the plate in PH1.
xcharge VDD GATE top top sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xbottom bottom ph1_b VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* The bottom plate is held at VSS until GATE has risen. Otherwise the charge
* that GATE takes from the plate at the start of PH1 drives the bottom plate
* below VSS, and the isolation gate follows it to 1.7 V under VDD.
* The hold device carries the whole GATE charging current at the start of PH1,
* so it is wide enough to keep that undershoot near 50 mV at ff.
xsense_p gate_low discharge VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xsense_n gate_low discharge VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xhold bottom gate_low VSS VSS sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u

* GATE DRIVE IN PH1
xisolate GATE isolate_gate top top sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
* The isolation gate is pulled to the bottom plate, never to VSS, so its gate
* oxide sees only the stored VDD.
xkick isolate_gate PH1 bottom VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfollow isolate_gate GATE bottom VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrelease isolate_gate PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xinput bottom GATE VIN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* GATE DISCHARGE IN PH2
* The cascode at VDD splits the boosted GATE level between two devices. The
* pull-down is kept weak against the cascode so that 'discharge' stays near VDD
* minus a threshold while GATE is still boosted at the start of PH2. With equal
* widths it fell to ground first and left 1.5 V across the cascode.
xcascode GATE VDD discharge VSS sg13_lv_nmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
xdischarge discharge ph1_b VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* WIRE LOAD
xwgate GATE VSS cparasitic c=40f
xwtop top VSS cparasitic c=10f
xwbottom bottom VSS cparasitic c=10f

.ends bootstrap
