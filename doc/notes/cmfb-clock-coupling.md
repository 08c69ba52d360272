# Output common mode pulled down by clock wiring on the CMFB

## What failed

With the drawn core in place of the schematic, the start-up bench at tt read an output common-mode error of 99.7 mV in the fast range and 89.5 mV in the slow range against the 20 mV of the row (`signoff sim signoff/keivo.toml stage ramp startup --corner tt`, extracted core). The output common mode settled at 0.46 V instead of 0.55 V, and stayed there. It was not slow start-up: the error was steady from the third conversion on.

## Cause

A 16-cycle scratch run of the core ramp deck at tt fast, code held at -1, gave the common mode at the end of PH2 for each netlist:

| MDAC netlist | Output common mode |
|---|---|
| schematic, longer input pair, no wire estimates | 0.540 V |
| extracted | 0.464 V |
| extracted, CMO and CMI couplings to clocks removed | 0.464 V |
| extracted, every CMO and CMI coupling but to VSS removed | 0.465 V |
| extracted, every refresh-plate coupling but to VSS removed | 0.539 V |
| extracted, refresh-plate couplings to clocks only removed | 0.552 V |

So the clock couplings of the four refresh plates set the shift. The extraction had 20 to 33 fF from each plate to PH1, PH1B or PH2 (25 fF from the N-side top plate to PH2 alone), from long Metal4 tracks that ran beside the clock tracks to the trunks. A plate that sits on CMO or an output during a clock edge passes that clock's charge into the loop, and the passive CMFB settles where the refresh capacitors return it each cycle. The shift is the charge over the refresh capacitance, about 1.6 mV for each fF of clock coupling with 100 fF refresh capacitors. The loop bench did not see it, because it holds CMO with a behavioural source.

The DC operating point of the loop bench on the same extraction puts the output common mode at 0.536 V, so about 14 mV of the error at tt fast is the replica offset between the BCM reference and the second-stage loads, which the schematic has too.

## Fix

- The layout script names the CMFB nets, CMO, CMI, BCM and VCM as quiet nets. They take the far tracks of each channel, two empty tracks away from all other nets, and their trunks keep 4 um from their neighbours. This cut the clock coupling of the refresh plates to 11 to 19 fF each and moved the common mode of the scratch run from 0.464 V to 0.526 V.
- The refresh capacitors went from 100 fF to 200 fF (11.48 um squares), which halves the shift for the coupling that is left. The scratch run then gives 0.532 V, an error of -18 mV, of which about -14 mV is the replica offset.

The drawn core grew from 160,400 um2 to 198,200 um2 with the spacing and the larger capacitors (`signoff run signoff/mdac.toml`, which passes drc, lvs, pex and its row).

## Left open

About 10 fF of clock coupling per plate remains, from the switch devices and the stubs near them. A layout that keeps the CMFB switches and capacitors in a block of their own, next to their trunks, would remove most of it. The replica offset could be trimmed in the bias generator. Both would give the start-up row more than its present few mV of margin at tt fast.

The quiet tracks have since moved next to the devices behind a VSS shield, which leaves 0.7 to 1.0 fF to each clock on each top plate, and BCM now comes from a replica of half the OTA. Both are described, with their runs, in the note on the output common mode at every corner.
