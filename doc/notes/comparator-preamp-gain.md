# Comparator preamp gain at ff

The preamp is a PMOS pair on a BIASP tail (60 uA fast, 15 uA slow) with rppd loads to VSS. FAST shorts three of four series 10k units, so the output level I R is the same in both ranges. The gain is gm R = (gm/I)(I R), so at a fixed level the gain is set by the pair's gm/I alone.

## What failed

- With a 10u x 0.35u pair and 10k loads the gain was 2.85 at tt in the fast range, against the required 4.
- With 14u x 0.3u and 12k, tt reached 4.2, but ff, 1.32 V, 105 C gave 3.4. At 105 C the pair is further from weak inversion and the rppd is 10% low (bcs).
- A 20u and a 40u single-finger pair gave less current than a 10u one. The lv PMOS model loses current per micron above about 15u a finger (a 40u finger carried one twelfth of four 10u fingers at the same bias).

## Fix

The pair is 40u x 0.3u in four fingers, and the loads are 10k units. Measured at the latch instant in the scratch threshold bench, without mismatch:

| Corner | Range | Preamp gain | Output level (V) |
|---|---|---|---|
| tt | fast | 5.7 | 0.30 |
| ss | fast | 7.6 | 0.32 |
| ff | fast | 4.3 | 0.28 |

The slow range has more gain at every corner, because the pair is then in weak inversion (tt 7.4 and ff 5.5 with the earlier 12k loads).

The price is input capacitance. The pair's gate and Miller capacitance is now comparable to the 97 fF sampling capacitor, so only about 0.35 to 0.45 of the input step reaches the pair, and every offset behind the sampling capacitor is referred to the input by that factor. See the note on comparator offset.
