# Residue at the end of PH2

## What failed

Read at the 50% point of the falling PH2 edge, the residue at tt in the fast range showed a gain of 4.16 and an error of up to 7 mV. Read 2 ns earlier it was settled, with a gain of 3.99.

## Cause

The long NMOS of each Cf series switch turns off while PH2 is still well above VDD/2, because it passes a level near 0.55 V. From then on the OTA output is free of Cf, and it moves by a few millivolts in the last 0.4 ns of PH2.

## Resolution

No circuit change was made. The stage, ramp and start-up benches read the residue 0.3 ns before the 50% point of PH2's fall, and the README's ports table asks the next stage to take it there or earlier.

The stage makes no sampling edge for the next stage. A copy of this stage as the next stage, clocked by the inverse of CLK, would take the residue when its PH1E falls. In the stage bench's records of `.ci/run` on a clean clone of 566f8ee, PH1E falls 0.24 / 0.32 / 0.48 ns after the 50% point of a falling CLK edge at ff / tt / ss in both ranges, 0.13 to 0.17 ns sooner than PH2 falls after a rising one (the README's ports table gives those delays). Such a next stage would therefore take the residue 0.13 to 0.17 ns before PH2 falls, less the delay of its clock inverter, not 0.3 ns. If that margin proves too small, the series switches and DACEN can be held on a little past PH2 with a delayed copy from the phase generator.
