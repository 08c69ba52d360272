.subckt ladder REFP REFN T7N T5N T3N T1N T1P T3P T5P T7P VSS
* Each segment is 500 ohm (31.25 mV at 62.5 uA). Wide segments keep rppd mismatch near 0.3%.
xr1 REFN T7N VSS rppd w=2u l=3.6u
xr2 T7N n2 VSS rppd w=2u l=3.6u
xr3 n2 T5N VSS rppd w=2u l=3.6u
xr4 T5N n4 VSS rppd w=2u l=3.6u
xr5 n4 T3N VSS rppd w=2u l=3.6u
xr6 T3N n6 VSS rppd w=2u l=3.6u
xr7 n6 T1N VSS rppd w=2u l=3.6u
xr8 T1N mid VSS rppd w=2u l=3.6u
xr9 mid T1P VSS rppd w=2u l=3.6u
xr10 T1P n10 VSS rppd w=2u l=3.6u
xr11 n10 T3P VSS rppd w=2u l=3.6u
xr12 T3P n12 VSS rppd w=2u l=3.6u
xr13 n12 T5P VSS rppd w=2u l=3.6u
xr14 T5P n14 VSS rppd w=2u l=3.6u
xr15 n14 T7P VSS rppd w=2u l=3.6u
xr16 T7P REFP VSS rppd w=2u l=3.6u

* TAP DECOUPLING
* 55 fF on each tap takes the first kick of the comparators.
xct7n T7N VSS cap_cmim w=6u l=6u
xct5n T5N VSS cap_cmim w=6u l=6u
xct3n T3N VSS cap_cmim w=6u l=6u
xct1n T1N VSS cap_cmim w=6u l=6u
xct1p T1P VSS cap_cmim w=6u l=6u
xct3p T3P VSS cap_cmim w=6u l=6u
xct5p T5P VSS cap_cmim w=6u l=6u
xct7p T7P VSS cap_cmim w=6u l=6u

* WIRE LOADS
xcw7n T7N VSS cparasitic c=3f
xcw5n T5N VSS cparasitic c=3f
xcw3n T3N VSS cparasitic c=3f
xcw1n T1N VSS cparasitic c=3f
xcw1p T1P VSS cparasitic c=3f
xcw3p T3P VSS cparasitic c=3f
xcw5p T5P VSS cparasitic c=3f
xcw7p T7P VSS cparasitic c=3f
.ends ladder
