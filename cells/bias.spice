.subckt bias IREF FAST BP BPC BNC BN BCM BIASP VDD VSS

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

* BCM DIODE
* One finger of the second-stage PMOS loads (10 uA fast, 240 uA in the loads).
xmlm1 BCM IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmlm2 DM IREF VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u
xslm BCM FAST DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpm BCM BCM VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u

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
