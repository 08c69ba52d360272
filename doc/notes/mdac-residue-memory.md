# Residue remembers the previous conversion (open)

The MDAC core carries about 0.2% of the previous residue into the next one. On a ramp this shows as a step at the first sample of every flash segment, where the previous residue jumps from one end of the swing to the other, and it sets the segment line error.

## What failed

The core ramp at tt in the fast range (`signoff sim signoff/keivo.toml ramp --corner tt --at fast_range=1`, schematic) gave a gain of 3.9994 and a line error of 0.893 mV in segment -3 against the 0.5 mV limit. Every segment shows the same shape: its first sample lies 0.66 to 0.89 mV above the line fitted to the segment, and the other samples lie within about 0.3 mV of it.

| Segment | Samples | First sample off the line |
|---|---|---|
| -3 | 23 | 0.893 mV |
| -2 | 10 | 0.743 mV |
| -1 | 23 | 0.860 mV |
| 0 | 9 | 0.659 mV |
| 1 | 23 | 0.863 mV |
| 2 | 10 | 0.673 mV |
| 3 | 23 | 0.891 mV |

The slow range shows the same at tt (`signoff sim signoff/keivo.toml ramp --corner tt --at fast_range=0`, schematic): a gain of 4.0024 and a line error of 1.145 mV in segment 3, with the first sample of each segment 0.63 to 1.15 mV above its line. The longer PH2 of the slow range does not shrink it.

## Cause, as far as found

Two 16-cycle runs of the same core deck at tt fast held the input at -62.5 mV, on the boundary between codes -1 and 0. In one the code stayed at -1, in the other it alternated between -1 and 0, so that each code -1 conversion followed a residue of -249 mV instead of +250 mV.

| Run | Residue of code -1 after settling | OTA output difference at the end of PH1 |
|---|---|---|
| code held at -1 | 250.205 mV | +134.8 mV |
| code alternating | 249.183 mV | -115.2 mV |

The 1.02 mV difference for a 499 mV change of the previous residue is 0.2%. The summing nodes differ by only 9 uV at the end of PH1 between the two runs, which accounts for about 50 uV at the residue. The OTA outputs, however, enter PH2 still carrying about half of the previous residue, so the PH1 output short does not reset them. PH2 then settles from a start that depends on the previous conversion, and the tail that is left at the read-out depends on it too. Which part of the OTA or its load leaves that slow tail is not yet shown.

## Next

Make PH2 start from the same state whatever the previous residue: a stronger output short in PH1, or a reset of the OTA's second-stage gates, and check the settling tail of the loop in PH2 for a slow doublet. Judge it with the two runs above and the core ramp.
