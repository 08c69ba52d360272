.subckt bias IREF FAST VCM VCMI BP BPC BNC BN BCM BCMR BIASP VDD VSS

* REFERENCE MIRROR
* IREF is pushed in (10 uA). Each leg is built from 2.5 uA units of the master,
* one unit always on and three more switched in by FAST.
xmr IREF IREF VSS VSS sg13_lv_nmos w=8u l=4u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u

* BP REFERENCE
* Wide-swing cascode diode, half a unit of the OTA tail and sources at 20 uA fast.
xmlp1 BP IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmlp2 DP IREF VSS VSS sg13_lv_nmos w=12u l=4u ng=6 ad=1.74p as=2.32p pd=13.74u ps=18.32u
xslp BP FAST DP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp BPX BP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmpc BP BPC BPX VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

* BPC DIODE
* Not switched by FAST. At a quarter of the current the cascodes need less gate
* drive, so the source drains sit lower in the slow range, where the weakly
* inverted sources need the most room at ff, 105 C.
xmlc1 BPC IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmlc2 BPC IREF VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u
xmpcd BPC BPC VDD VDD sg13_lv_pmos w=0.4u l=0.45u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u ; about 0.27 V of source drain room at tt

* BCM REPLICA
* The OTA's first-stage common-mode loop sets the second-stage current from half the tail
* plus a source less a sink, and the tail has no cascode, so that current moves with
* supply, temperature and range. A diode fed from IREF missed it by -5 to +14%. This branch
* copies half the OTA at its finger sizes and densities. Three tail and two source fingers
* less four sink fingers weigh the three as the OTA's 21, 13 and 27 fingers do, to within
* a finger.
xmrt rep_tail BP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3 ad=4.64p as=4.64p pd=33.16u ps=33.16u ; 3 tail fingers
xmrp rep_fold VCMI rep_tail rep_tail sg13_lv_pmos w=17.9u l=0.25u ng=2 ad=2.6p as=5.19p pd=18.48u ps=36.96u ; input pair density, sets the tail's drain
xmrs rep_source BP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u ; 2 source fingers
xmrsc rep_o1 BPC rep_source VDD sg13_lv_pmos w=12u l=0.3u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u
xmrnc rep_o1 BNC rep_fold VSS sg13_lv_nmos w=20u l=1u ng=5 ad=3.48p as=3.48p pd=25.74u ps=25.74u
xmrn rep_fold BN VSS VSS sg13_lv_nmos w=24u l=2u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u ; 4 sink fingers

* One common-mode sink stack takes the difference at 8/7 of the OTA's density and sets
* rep_o1 at the first-stage output level. The second-stage finger on it then carries about
* 1.12 twelfths of the second-stage current, hence the 2.32 um load fingers.
xmrk1 rep_fold rep_o1 rep_stack1 VSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmrk2 rep_stack1 rep_o1 rep_stack2 VSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmrk3 rep_stack2 rep_o1 rep_stack3 VSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmrk4 rep_stack3 rep_o1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmro1 rep_out rep_o1 rep_stage VSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmro2 rep_stage rep_o1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* The load copy's gate is BCMR, which the stage ties to BCM, so that the loop bench
* can break the replica loop there.
xmrl rep_out BCMR VDD VDD sg13_lv_pmos w=9.28u l=0.5u ng=4 ad=1.35p as=2.02p pd=10.44u ps=15.66u ; 40/12 x 1.12 load fingers
xcro rep_o1 VSS cap_cmim w=14u l=14u ; 0.3 pF, 85 degrees in the replica's own common-mode loop

* A differential pair drives BCM through the diode until the load copy's drain sits at
* VCM, so both copies see the output's voltages. A plain diode left up to 12 mV at ff.
xmat amp_tail BN VSS VSS sg13_lv_nmos w=12u l=2u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u
xmaa VDD rep_out amp_tail VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmab BCM VCM amp_tail VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmad BCM BCM VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.45p pd=5.58u ps=11.16u ; near 20 uA fast, BCM stays about 3 kohm
xcry rep_out VSS cap_cmim w=36u l=36u ; 2 pF dominant pole, 56 to 76 degrees with 0.5 to 1.35 pF on BCM

* BIASP DIODE
* One preamp tail unit at 10 uA fast, 2.5 uA slow.
xmla1 BIASP IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmla2 DA IREF VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u
xsla BIASP FAST DA VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpa BIASP BIASP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* BN REFERENCE
* Fed from BP, so it scales with FAST without a switch of its own.
xmpn BNY BP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmpnc BN BPC BNY VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmnc BN BNC BNX VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmn BNX BN VSS VSS sg13_lv_nmos w=6u l=2u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

* BNC REPLICA
* The first-stage output level O1 is the gate voltage of the second-stage NMOS, and
* it moves by 0.3 V over corners and ranges. BNC is a cascode replica stacked on a
* copy of that NMOS at about a ninth of its current density, so the folding nodes
* sit a fixed fraction of the overdrive below O1 and the NMOS cascode stays saturated.
xmpk BKY BP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmpkc BNC BPC BKY VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmnk BNC BNC BKR VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u
xmnra BKR BKR BKS VSS sg13_lv_nmos w=10u l=0.2u ng=5 ad=1.74p as=1.74p pd=13.74u ps=13.74u
xmnrb BKS BKR VSS VSS sg13_lv_nmos w=10u l=0.2u ng=5 ad=1.74p as=1.74p pd=13.74u ps=13.74u

* WIRE LOADS
xcw1 BP VSS cparasitic c=10f
xcw2 BPC VSS cparasitic c=10f
xcw3 BN VSS cparasitic c=10f
xcw4 BNC VSS cparasitic c=10f
xcw5 BCM VSS cparasitic c=5f
xcw6 BIASP VSS cparasitic c=10f

.ends bias
