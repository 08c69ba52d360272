.subckt cmfb OUTP OUTN CMO VCM PH1 PH1B PH2 PH2B BCM VDD VSS

* SENSE CAPACITORS
* Top plates on CMO, bottom plates on the low-impedance outputs.
xcsp CMO OUTP cap_cmim w=8.11u l=8.11u
xcsn CMO OUTN cap_cmim w=8.11u l=8.11u

* REFRESH CAPACITORS
* Twice the sense capacitors, 200 fF. Clock charge that reaches a refresh plate while it
* sits on CMO shifts the output common mode by that charge over the refresh capacitance,
* and the drawn core puts about 10 fF of clock wiring on each plate.
xcrp RTP RBP cap_cmim w=11.48u l=11.48u
xcrn RTN RBN cap_cmim w=11.48u l=11.48u

* PH1 SWITCHES
* Every switch here passes a level near 0.55 V, so all are transmission gates of
* 0.5 um length, whose lower thresholds keep them on at ss, 1.08 V, -40 C.
xs1pn RBP PH1 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs1pp RBP PH1B VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xs2pn RTP PH1 BCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs2pp RTP PH1B BCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xs1nn RBN PH1 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs1np RBN PH1B VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xs2nn RTN PH1 BCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs2np RTN PH1B BCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* PH2 SWITCHES
xs3pn RBP PH2 OUTP VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs3pp RBP PH2B OUTP VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xs4pn RTP PH2 CMO VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs4pp RTP PH2B CMO VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xs3nn RBN PH2 OUTN VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs3np RBN PH2B OUTN VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xs4nn RTN PH2 CMO VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xs4np RTN PH2B CMO VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends cmfb
