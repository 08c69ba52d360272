# Residue remembers the previous conversion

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

## Cause

Two 16-cycle runs of the same core deck at tt fast held the input at -62.5 mV, on the boundary between codes -1 and 0. In one the code stayed at -1, in the other it alternated between -1 and 0, so that each code -1 conversion followed a residue of -249 mV instead of +250 mV.

| Run | Residue of code -1 after settling | OTA output difference at the end of PH1 |
|---|---|---|
| code held at -1 | 250.205 mV | +134.8 mV |
| code alternating | 249.183 mV | -115.2 mV |

The 1.02 mV difference for a 499 mV change of the previous residue is 0.2%. The summing nodes differ by only 9 uV at the end of PH1 between the two runs, which accounts for about 50 uV at the residue. The OTA outputs, however, enter PH2 still carrying about half of the previous residue.

The charge sits on the Miller capacitors. In PH1 the output short holds OUTP near OUTN, but the first-stage outputs O1A and O1B have no low-impedance path, so the differential voltage across each 1.64 pF Cc decays only through the first stage's output resistance, over microseconds. PH2 then starts from a state that depends on the previous residue, and part of that difference is still there at the read-out.

## Fix

An NMOS of 8 um by 0.13 um shorts O1A to O1B while PH1 is high, inside the OTA. O1 sits near 0.45 V, so one NMOS is enough at every corner. The same two 16-cycle runs (scratch decks of the core ramp at tt fast, schematic, sizes of the time):

| OTA | Code held at -1 | Code alternating | Difference | OTA output difference at the end of PH1 |
|---|---|---|---|---|
| as before | 250.205 mV | 249.183 mV | 1.02 mV | +134.8 / -115.2 mV |
| 2 um O1 short | 249.762 mV | 249.563 mV | 0.20 mV | +28.5 / -24.6 mV |
| 8 um O1 short | 249.658 mV | 249.652 mV | 0.006 mV | +0.2 / -0.2 mV |

With the 8 um short and the drawn core, the core ramp at tt gives a line error of 0.039 mV in the fast range and 0.009 mV in the slow range, and gains of 3.9964 and 3.9967 (`signoff sim signoff/keivo.toml stage ramp startup --corner tt`, extracted core, before the CMFB refresh capacitors were doubled). The whole stage at tt gives 73.75 dB in the fast range and 83.5 dB in the slow range in the same run, against 66.6 and 65.3 dB before. The loop bench on the extracted core with the short gives 62.6 to 75.6 degrees of phase margin at tt, ss and ff in both ranges (`signoff sim signoff/keivo.toml loop noise otacm --corner tt,ss,ff`, before the CMFB change).

## At ss

A review of the change found that the 8 um by 0.13 um short is off at ss, 1.08 V, -40 C, where O1 sits at 0.68 V (an operating point gives 2.5 Mohm). It is now 20 um by 0.5 um in two fingers, 3.4 kohm at ss and 0.28 kohm at tt. The same two 16-cycle runs at ss, 1.08 V, -40 C on the drawn core with that device give 250.757 mV with the code held and 250.489 mV with it alternating, a memory of 0.27 mV for a 500 mV step (0.05%). Half of what was left there was the Cf reset switches, which were widened later (design note on the feedback reset); 0.15 mV for a 500 mV step remains at ss, -40 C, from a source not traced. At ss, 1.08 V, 105 C the PH1 output short is not the cause: with the old reset, four times its width took the output difference at PH1E's fall from +-5 mV to +-0.1 mV, and the memory of a 500 mV step went from 0.77 to 0.85 mV (scratch runs of the core deck, extracted core with the short's m raised).
