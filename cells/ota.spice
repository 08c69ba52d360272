.subckt ota INP INN OUTP OUTN CMI BP BPC BNC BN VDD VSS

* INPUT PAIR
* n-wells tied to the tail, so the body effect does not eat the tail headroom at VCMI
xm1 FA INP TAIL TAIL sg13_lv_pmos w=80u l=0.2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u
xm2 FB INN TAIL TAIL sg13_lv_pmos w=80u l=0.2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u

* TAIL
xmt TAIL BP VDD VDD sg13_lv_pmos w=112u l=0.5u ng=14 ad=16.24p as=18.56p pd=116.1u ps=132.6u ; 14 fingers of the BP reference, 280 uA fast

* FOLDED CASCODE SOURCES
xms1 SA BP VDD VDD sg13_lv_pmos w=56u l=0.5u ng=7 ad=9.28p as=9.28p pd=66.32u ps=66.32u
xms2 SB BP VDD VDD sg13_lv_pmos w=56u l=0.5u ng=7 ad=9.28p as=9.28p pd=66.32u ps=66.32u
xmc1 O1A BPC SA VDD sg13_lv_pmos w=42u l=0.3u ng=7 ad=6.96p as=6.96p pd=50.32u ps=50.32u
xmc2 O1B BPC SB VDD sg13_lv_pmos w=42u l=0.3u ng=7 ad=6.96p as=6.96p pd=50.32u ps=50.32u

* NMOS CASCODES
xmnc1 O1A BNC FA VSS sg13_lv_nmos w=64u l=1u ng=16 ad=9.28p as=10.44p pd=68.64u ps=77.22u ; wide, for a low saturation voltage at ff
xmnc2 O1B BNC FB VSS sg13_lv_nmos w=64u l=1u ng=16 ad=9.28p as=10.44p pd=68.64u ps=77.22u

* SINKS
* Most of each sink sits on BN. The rest is split in two, gated by O1A and O1B, and
* closes the first-stage common-mode loop. Each of those is an eighth of the
* second-stage NMOS (the same 2 um, 0.2 um fingers, stacked four high with two in
* parallel, where the second stage is two high with eight), so the second-stage
* current follows the folded current. The taller stack quarters their mismatch,
* which reaches the input directly.
xmn1 FA BN VSS VSS sg13_lv_nmos w=66u l=2u ng=11 ad=9.57p as=11.48p pd=69.19u ps=83.03u
xmn2 FB BN VSS VSS sg13_lv_nmos w=66u l=2u ng=11 ad=9.57p as=11.48p pd=69.19u ps=83.03u
xmk1a FA O1A SK1A VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk1b SK1A O1A SK1B VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk1c SK1B O1A SK1C VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk1d SK1C O1A VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk2a FA O1B SK2A VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk2b SK2A O1B SK2B VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk2c SK2B O1B SK2C VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk2d SK2C O1B VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk3a FB O1A SK3A VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk3b SK3A O1A SK3B VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk3c SK3B O1A SK3C VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk3d SK3C O1A VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk4a FB O1B SK4A VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk4b SK4A O1B SK4B VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk4c SK4B O1B SK4C VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xmk4d SK4C O1B VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u

* SECOND STAGE
* Two 0.2 um devices in series on one gate. The short channel's high threshold keeps
* O1 at 0.38 V or more at ff, 105 C, which the NMOS cascode and sinks need, and the
* stack gives the output resistance of a longer device.
xmo1a OUTP O1A SO1 VSS sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.32p as=2.9p pd=18.32u ps=22.9u
xmo1b SO1 O1A VSS VSS sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.32p as=2.9p pd=18.32u ps=22.9u
xmo2a OUTN O1B SO2 VSS sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.32p as=2.9p pd=18.32u ps=22.9u
xmo2b SO2 O1B VSS VSS sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.32p as=2.9p pd=18.32u ps=22.9u
xml1 OUTP CMI VDD VDD sg13_lv_pmos w=60u l=0.5u ng=24 ad=8.7p as=9.425p pd=66.96u ps=72.54u ; 24 fingers of the BCM diode
xml2 OUTN CMI VDD VDD sg13_lv_pmos w=60u l=0.5u ng=24 ad=8.7p as=9.425p pd=66.96u ps=72.54u

* COMPENSATION
xrz1 O1A ZA VSS rppd w=1u l=2u b=0
xrz2 O1B ZB VSS rppd w=1u l=2u b=0
xcc1 ZA OUTP cap_cmim w=24.44u l=24.44u
xcc2 ZB OUTN cap_cmim w=24.44u l=24.44u

* WIRE LOADS
xcw1 INP VSS cparasitic c=8f
xcw2 INN VSS cparasitic c=8f
xcw3 TAIL VSS cparasitic c=5f
xcw4 FA VSS cparasitic c=5f
xcw5 FB VSS cparasitic c=5f
xcw6 O1A VSS cparasitic c=6f
xcw7 O1B VSS cparasitic c=6f
xcw8 OUTP VSS cparasitic c=10f
xcw9 OUTN VSS cparasitic c=10f
xcw10 CMI VSS cparasitic c=5f

.ends ota
