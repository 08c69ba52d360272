.subckt ota INP INN OUTP OUTN CMI BP BPC BNC BN PH1 VDD VSS

* INPUT PAIR
* n-wells tied to the tail, so the body effect does not eat the tail headroom at VCMI.
* The kit draws one length error per device, not scaled by area, and at ff fast it sets
* most of the offset. At 0.25 um it is 0.8% of L (2.4 mV worst offset at 0.2 um), and
* W/L stays at 500 so the current density is unchanged. 0.3 um costs too much crossover.
xm1 FA INP TAIL TAIL sg13_lv_pmos w=125u l=0.25u ng=10 ad=18.13p as=21.75p pd=127.9u ps=153.5u
xm2 FB INN TAIL TAIL sg13_lv_pmos w=125u l=0.25u ng=10 ad=18.13p as=21.75p pd=127.9u ps=153.5u

* TAIL
xmt TAIL BP VDD VDD sg13_lv_pmos w=336u l=0.5u ng=42 ad=48.72p as=51.04p pd=348.2u ps=364.8u ; 42 fingers of the BP reference, 920 uA fast

* FOLDED CASCODE SOURCES
* Under half the tail. The sources are the noisiest devices per unit of gm, and slewing
* only needs the sinks to keep their cascodes on for the largest PH2 step at the input.
xms1 SA BP VDD VDD sg13_lv_pmos w=104u l=0.5u ng=13 ad=16.24p as=16.24p pd=116.1u ps=116.1u
xms2 SB BP VDD VDD sg13_lv_pmos w=104u l=0.5u ng=13 ad=16.24p as=16.24p pd=116.1u ps=116.1u
xmc1 O1A BPC SA VDD sg13_lv_pmos w=78u l=0.3u ng=13 ad=12.18p as=12.18p pd=88.06u ps=88.06u
xmc2 O1B BPC SB VDD sg13_lv_pmos w=78u l=0.3u ng=13 ad=12.18p as=12.18p pd=88.06u ps=88.06u

* NMOS CASCODES
xmnc1 O1A BNC FA VSS sg13_lv_nmos w=120u l=1u ng=30 ad=17.4p as=18.56p pd=128.7u ps=137.3u ; wide, for a low saturation voltage at ff
xmnc2 O1B BNC FB VSS sg13_lv_nmos w=120u l=1u ng=30 ad=17.4p as=18.56p pd=128.7u ps=137.3u

* SINKS
* Most of each sink sits on BN. The rest is split in two, gated by O1A and O1B, and
* closes the first-stage common-mode loop. Each of those is a sixth of a second-stage
* NMOS (the same 2 um, 0.2 um fingers, stacked four high with four in parallel, where
* the second stage is two high with twelve), so the second-stage current follows the
* folded current. The taller stack quarters their mismatch, which reaches the input
* directly.
xmn1 FA BN VSS VSS sg13_lv_nmos w=162u l=2u ng=27 ad=24.36p as=24.36p pd=176.1u ps=176.1u
xmn2 FB BN VSS VSS sg13_lv_nmos w=162u l=2u ng=27 ad=24.36p as=24.36p pd=176.1u ps=176.1u
xmk1a FA O1A SK1A VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk1b SK1A O1A SK1B VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk1c SK1B O1A SK1C VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk1d SK1C O1A VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk2a FA O1B SK2A VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk2b SK2A O1B SK2B VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk2c SK2B O1B SK2C VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk2d SK2C O1B VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk3a FB O1A SK3A VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk3b SK3A O1A SK3B VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk3c SK3B O1A SK3C VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk3d SK3C O1A VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk4a FB O1B SK4A VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk4b SK4A O1B SK4B VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk4c SK4B O1B SK4C VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xmk4d SK4C O1B VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u

* SECOND STAGE
* Two 0.2 um devices in series on one gate. The short channel's high threshold keeps
* O1 at 0.39 V or more at ff, 105 C, which the NMOS cascode and sinks need, and the
* stack gives the output resistance of a longer device.
xmo1a OUTP O1A SO1 VSS sg13_lv_nmos w=24u l=0.2u ng=12 ad=3.48p as=4.06p pd=27.48u ps=32.06u
xmo1b SO1 O1A VSS VSS sg13_lv_nmos w=24u l=0.2u ng=12 ad=3.48p as=4.06p pd=27.48u ps=32.06u
xmo2a OUTN O1B SO2 VSS sg13_lv_nmos w=24u l=0.2u ng=12 ad=3.48p as=4.06p pd=27.48u ps=32.06u
xmo2b SO2 O1B VSS VSS sg13_lv_nmos w=24u l=0.2u ng=12 ad=3.48p as=4.06p pd=27.48u ps=32.06u
xml1 OUTP CMI VDD VDD sg13_lv_pmos w=100u l=0.5u ng=40 ad=14.5p as=15.22p pd=111.6u ps=117.2u ; 40 fingers of the BCM diode
xml2 OUTN CMI VDD VDD sg13_lv_pmos w=100u l=0.5u ng=40 ad=14.5p as=15.22p pd=111.6u ps=117.2u

* COMPENSATION
* Cc of 1.64 pF sets the first-stage noise in PH2, and gm1 is sized to it for a 65 MHz
* crossover with the feedback network.
xrz1 O1A ZA VSS rppd w=1u l=1.5u b=0
xrz2 O1B ZB VSS rppd w=1u l=1.5u b=0
xcc1 ZA OUTP cap_cmim w=33u l=33u
xcc2 ZB OUTN cap_cmim w=33u l=33u

* FIRST-STAGE RESET
* The output short alone leaves the previous residue on the Miller capacitors, because
* O1 has no low-impedance path in PH1, and PH2 then settles from a start that depends
* on it (0.2% of the previous residue at the read-out). Shorting O1A to O1B in PH1
* clears that charge. O1 reaches 0.68 V at ss, 1.08 V, -40 C, where a 0.13 um NMOS is
* off (2.5 Mohm). At 0.5 um the lower threshold gives 3.4 kohm there, 0.28 kohm at tt.
xeq O1A PH1 O1B VSS sg13_lv_nmos w=20u l=0.5u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u

.ends ota
