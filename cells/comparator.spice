.subckt comparator INP INN GATEP GATEN TAPP TAPN VCMI PH1E PH2 LATCH FAST BIAS OUT VDD VSS
* Junctions: ad = as = 0.29u*w, pd = ps = 2*(w + ng*0.29u)

* CLOCK INVERTERS
xmph2p ph2b PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmph2n ph2b PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmlatp latchb LATCH VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmlatn latchb LATCH VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* SAMPLING
* The sampling gates come boosted from the bootstrap, so short channels are fine here.
xmsp bottomp GATEP INP VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmsn bottomn GATEN INN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcsp topp bottomp cap_cmim w=10u l=10u   ; 152 fF, MIM plate on the floating side
xcsn topn bottomn cap_cmim w=10u l=10u

* TOP-PLATE RESET
* Wider than the 3.3 um that matches the top-plate time constant of the MDAC, to make
* up for the 2 um sampling switch, four times slower on its capacitor than the MDAC's.
* The flash then lags the MDAC by 65 ps at ss instead of 0.61 ns with 1 um.
xmrp topp PH1E VCMI VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmrn topn PH1E VCMI VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* TAP SWITCHES
* Taps run from 0.33 to 0.77 V. At ss, 1.08 V, -40 C neither device alone passes that range,
* so each switch is a transmission gate with L = 0.5u for the lower threshold.
xmtpn bottomp PH2 TAPP VSS sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmtpp bottomp ph2b TAPP VDD sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmtnn bottomn PH2 TAPN VSS sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmtnp bottomn ph2b TAPN VDD sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* PREAMP
xmtail tail BIAS VDD VDD sg13_lv_pmos w=2u l=1u m=6 ad=0.58p as=0.58p pd=4.58u ps=4.58u   ; six units, 60 uA fast, 15 uA slow
* The pair sits in its own well on the tail node to keep VSG low at VCMI = 0.25 V.
* W/L near 120 keeps it in weak to moderate inversion. L = 0.2u rather than 0.3u cuts the
* gate capacitance by half at the same gm, so 0.63 of the input reaches the gates instead
* of 0.35. Fingers stay at 6u, since the models lose most of their current above about
* 15u a finger.
xmpp prep topp tail tail sg13_lv_pmos w=24u l=0.2u ng=4 ad=6.96p as=6.96p pd=50.32u ps=50.32u
xmpn pren topn tail tail sg13_lv_pmos w=24u l=0.2u ng=4 ad=6.96p as=6.96p pd=50.32u ps=50.32u

* PREAMP LOADS
* Four 10k units a side. FAST shorts the lower three, so I R stays near 0.3 V in both ranges.
xrp1 prep loadp1 VSS rppd w=0.5u l=19.4u
xrp2 loadp1 loadp2 VSS rppd w=0.5u l=19.4u
xrp3 loadp2 loadp3 VSS rppd w=0.5u l=19.4u
xrp4 loadp3 VSS VSS rppd w=0.5u l=19.4u
xrn1 pren loadn1 VSS rppd w=0.5u l=19.4u
xrn2 loadn1 loadn2 VSS rppd w=0.5u l=19.4u
xrn3 loadn2 loadn3 VSS rppd w=0.5u l=19.4u
xrn4 loadn3 VSS VSS rppd w=0.5u l=19.4u
xmfp loadp1 FAST VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmfn loadn1 FAST VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* STRONGARM LATCH
* PMOS input pair, since the preamp outputs sit near 0.3 V. Outputs reset low.
* At ss, 1.08 V, -40 C, VDD is barely Vtn + Vtp, so regeneration near mid-rail is slow.
xmlt ltail latchb VDD VDD sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
* The input pair is 0.3u long. The kit draws 2 nm of length mismatch whatever the area,
* and at 0.13u with the pair hard on at ff that alone is 13 mV a device.
xml1 xa pren ltail VDD sg13_lv_pmos w=16u l=0.3u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
xml2 xb prep ltail VDD sg13_lv_pmos w=16u l=0.3u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
xml3 outa outb xa VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xml4 outb outa xb VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xml5 outa outb VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xml6 outb outa VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmra outa latchb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmrb outb latchb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmrxa xa latchb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmrxb xb latchb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* SR LATCH
* outa sets, outb resets. Both low during reset, so the last decision is held.
xmq1 q1 outb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmq2 q qb q1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmq3 q outb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmq4 q qb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmqb1 qb1 outa VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmqb2 qb q qb1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmqb3 qb outa VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmqb4 qb q VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* OUTPUT BUFFER
xmop OUT qb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmon OUT qb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* WIRE LOADS
xcwtp topp VSS cparasitic c=2f
xcwtn topn VSS cparasitic c=2f
xcwbp bottomp VSS cparasitic c=3f
xcwbn bottomn VSS cparasitic c=3f
xcwpp prep VSS cparasitic c=3f
xcwpn pren VSS cparasitic c=3f
xcwt tail VSS cparasitic c=2f
xcwoa outa VSS cparasitic c=1f
xcwob outb VSS cparasitic c=1f
xcwo OUT VSS cparasitic c=2f
.ends comparator
