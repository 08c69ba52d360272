# Residue at the end of PH2

## What failed

Read at the 50% point of the falling PH2 edge, the residue at tt in the fast range showed a gain of 4.16 and an error of up to 7 mV. Read 2 ns earlier it was settled, with a gain of 3.99.

## Cause

The long NMOS of each Cf series switch turns off while PH2 is still well above VDD/2, because it passes a level near 0.55 V. From then on the OTA output is free of Cf, and it moves by a few millivolts in the last 0.4 ns of PH2.

## Resolution

No circuit change was made. The next stage samples on its own PH1E, which falls 0.3 ns before our PH2, so the scratch testbench reads the residue at PH2 minus 0.3 ns. The stage testbench must read it at the same point. If the margin proves too small after extraction, the series switches and DACEN can be held on a little past PH2 with a delayed copy from the phase generator.
