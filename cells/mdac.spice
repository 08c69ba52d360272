.subckt mdac INP INN GATEP GATEN OUTP OUTN FBP FBN CMO CMI PH1 PH1B PH1E PH2 PH2B
+ REFP_GATE_P0 REFP_GATE_P1 REFP_GATE_P2 REFP_GATE_P3 REFP_GATE_P4 REFP_GATE_P5 REFP_GATE_P6 REFP_GATE_P7 REFN_GATE_P0 REFN_GATE_P1 REFN_GATE_P2 REFN_GATE_P3 REFN_GATE_P4 REFN_GATE_P5 REFN_GATE_P6 REFN_GATE_P7
+ REFP_GATE_N0 REFP_GATE_N1 REFP_GATE_N2 REFP_GATE_N3 REFP_GATE_N4 REFP_GATE_N5 REFP_GATE_N6 REFP_GATE_N7 REFN_GATE_N0 REFN_GATE_N1 REFN_GATE_N2 REFN_GATE_N3 REFN_GATE_N4 REFN_GATE_N5 REFN_GATE_N6 REFN_GATE_N7
+ DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
+ REFP REFN VCM VCMI BP BPC BNC BN BCM VDD VSS

* AMPLIFIER AND COMMON-MODE LOOP
* The array inverts, so each summing node drives the opposite OTA input and its
* feedback capacitor returns from the output of its own side.
xota sum_n sum_p OUTP OUTN CMI BP BPC BNC BN PH1 VDD VSS ota
xcmfb OUTP OUTN CMO VCM PH1 PH1B PH2 PH2B BCM VDD VSS cmfb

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

* DAC SWITCHES
xrefp_p0 plate_p0 REFP_GATE_P0 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p0 plate_p0 REFN_GATE_P0 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p1 plate_p1 REFP_GATE_P1 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p1 plate_p1 REFN_GATE_P1 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p2 plate_p2 REFP_GATE_P2 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p2 plate_p2 REFN_GATE_P2 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p3 plate_p3 REFP_GATE_P3 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p3 plate_p3 REFN_GATE_P3 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p4 plate_p4 REFP_GATE_P4 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p4 plate_p4 REFN_GATE_P4 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p5 plate_p5 REFP_GATE_P5 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p5 plate_p5 REFN_GATE_P5 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p6 plate_p6 REFP_GATE_P6 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p6 plate_p6 REFN_GATE_P6 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_p7 plate_p7 REFP_GATE_P7 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_p7 plate_p7 REFN_GATE_P7 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n0 plate_n0 REFP_GATE_N0 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n0 plate_n0 REFN_GATE_N0 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n1 plate_n1 REFP_GATE_N1 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n1 plate_n1 REFN_GATE_N1 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n2 plate_n2 REFP_GATE_N2 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n2 plate_n2 REFN_GATE_N2 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n3 plate_n3 REFP_GATE_N3 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n3 plate_n3 REFN_GATE_N3 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n4 plate_n4 REFP_GATE_N4 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n4 plate_n4 REFN_GATE_N4 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n5 plate_n5 REFP_GATE_N5 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n5 plate_n5 REFN_GATE_N5 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n6 plate_n6 REFP_GATE_N6 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n6 plate_n6 REFN_GATE_N6 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrefp_n7 plate_n7 REFP_GATE_N7 REFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrefn_n7 plate_n7 REFN_GATE_N7 REFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* DITHER SWITCHES
xdither_refp_p dither_plate_p DITHER_REFP_GATE_P REFP VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdither_refn_p dither_plate_p DITHER_REFN_GATE_P REFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdither_hold_p dither_plate_p DITHER_HOLD VCM VSS sg13_lv_nmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; long channel passes VCM at ss
xdither_refp_n dither_plate_n DITHER_REFP_GATE_N REFP VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdither_refn_n dither_plate_n DITHER_REFN_GATE_N REFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdither_hold_n dither_plate_n DITHER_HOLD VCM VSS sg13_lv_nmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; long channel passes VCM at ss

* FEEDBACK RESET AND SERIES SWITCHES
* The output plates rest on VCM in PH1 and meet the outputs only in PH2, so the
* open-loop OTA output in PH1 never reaches the residue. The reset must bring the
* plate from the last residue back to VCM within PH1: at ss, 1.08 V and 105 C a 4 um
* device left 0.15% of it on Cf, so it is four fingers of 4 um.
xreset_p feedback_plate_p PH1 VCM VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.48p as=2.32p pd=25.74u ps=17.16u
xseries_n_p feedback_plate_p PH2 FBP VSS sg13_lv_nmos w=30u l=0.5u ad=8.7p as=8.7p pd=60.58u ps=60.58u ; 0.5 um length carries the mid-rail output at ss
xseries_p_p feedback_plate_p PH2B FBP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xreset_n feedback_plate_n PH1 VCM VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.48p as=2.32p pd=25.74u ps=17.16u
xseries_n_n feedback_plate_n PH2 FBN VSS sg13_lv_nmos w=30u l=0.5u ad=8.7p as=8.7p pd=60.58u ps=60.58u ; 0.5 um length carries the mid-rail output at ss
xseries_p_n feedback_plate_n PH2B FBN VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* OUTPUT SHORT
xshort_n OUTP PH1 OUTN VSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xshort_p OUTP PH1B OUTN VDD sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* REFERENCE DECOUPLING
xdecouple_refp1 REFP VSS cap_cmim w=25u l=25u
xdecouple_refp2 REFP VSS cap_cmim w=25u l=25u
xdecouple_refn1 REFN VSS cap_cmim w=25u l=25u
xdecouple_refn2 REFN VSS cap_cmim w=25u l=25u
xdecouple_vcmi VCMI VSS cap_cmim w=25u l=25u
xdecouple_vcm VCM VSS cap_cmim w=15u l=15u

.ends mdac

.include ota.spice
.include cmfb.spice
