# Comparator preamp gain and attenuation

The preamp is a PMOS pair on a BIASP tail (60 uA fast, 15 uA slow) with rppd loads to VSS. FAST shorts three of four series 10k units, so the output level I R is the same in both ranges. The gain is gm R = (gm/I)(I R), so at a fixed level the gain is set by the pair's gm/I alone. What the latch sees is the product of this gain and the attenuation from the sampling capacitors to the pair's gates, which is Cs / (Cs + Cin) with Cin the pair's gate capacitance including its Miller part.

## What failed

- With a 10u x 0.35u pair and 10k loads the gain was 2.85 at tt in the fast range, against the required 4.
- With 14u x 0.3u and 12k, tt reached 4.2, but ff, 1.32 V, 105 C gave 3.4. At 105 C the pair is further from weak inversion and the rppd is 10% low (bcs).
- A 20u and a 40u single-finger pair gave less current than a 10u one. The lv PMOS model loses current per micron above about 15u a finger (a 40u finger carried one twelfth of four 10u fingers at the same bias).
- The 40u x 0.3u pair in four fingers then gave a gain of 4.1 at ff, but its gate capacitance was about 180 fF against 97 fF sampling capacitors. Only 0.35 of the input reached the gates, so the latch saw 1.4 times the input at ff, and the latch offset dominated the threshold error (see the note on comparator offset).

## Fix

At a fixed W/L and current, gm/I hardly depends on L in this region, while the gate capacitance goes with W L. We measured gm/I of 16.1, 16.0 and 15.6 at ff for W/L = 133 with L = 0.15u, 0.2u and 0.3u. The pair is now 24u x 0.2u in four fingers, and the sampling capacitors are 152 fF. L stays at 0.2u because the length mismatch of a 0.15u pair is already 1 mV a device.

Measured at the latch instant in a scratch threshold testbench without mismatch, with a +-10 mV step around the +62.5 mV threshold:

| Corner | Range | Attenuation | Preamp gain | Gain to the latch | Output level (V) |
|---|---|---|---|---|---|
| tt | fast | 0.63 | 4.6 | 2.9 | 0.32 |
| ss | fast | 0.63 | 5.5 | 3.5 | 0.33 |
| ff | fast | 0.63 | 3.8 | 2.4 | 0.31 |
| ff | slow | 0.61 | 4.9 | 3.0 | 0.33 |

The preamp gain alone is lower than with the 40u x 0.3u pair (4.1 at ff), because W/L fell from 133 to 120, but the gain to the latch at ff went from 1.4 to 2.4. The preamp is inverting, which the latch connection takes into account.
