# OTA gain at ff, 105 C (fixed)

## Failure

The first cut gave 69.5 dB at tt fast, 70.6 dB at tt slow and 73 to 75 dB at ss, but only 52.6 dB at ff fast and 53 dB at ff slow, against 70 dB. All figures are from the loop testbench with the feedback network as load.

The cause was the NMOS half of the folded cascode. Its whole headroom is the first-stage output level O1, which is the gate voltage of the second-stage NMOS. That device was 60 um by 1 um, whose threshold falls to 0.14 V at ff, 105 C, so O1 sat at 0.33 V (fast) and 0.22 V (slow). BNC kept the folding node near 0.23 V and 0.14 V, which left 0.1 V across the NMOS cascode and put it in triode. The first stage gave 27 dB instead of 43 dB. The PMOS sources had the opposite problem at every corner: BPC put their drains within 0.03 V of saturation while the PMOS cascodes had 0.4 to 0.8 V to spare.

## Fix

- The second-stage NMOS is two 0.2 um devices in series on one gate (8 fingers of 2 um each). The short channel's threshold (0.27 V at ff, 105 C, against 0.14 V at 1 um) lifts O1 to 0.38 V at ff slow and 0.52 V at ff fast, and the stack keeps the output resistance of a longer device. O1 now spans 0.38 V (ff slow) to 0.67 V (ss fast).
- BNC comes from a replica in the bias generator: a cascode finger stack on a copy of the second-stage NMOS at about a ninth of its current density. The folding nodes then follow O1 at a fraction of its overdrive below it, instead of sitting at a fixed level.
- The NMOS cascodes are 64 um by 1 um (were 40 um by 0.5 um), for a lower saturation voltage at ff and a higher intrinsic gain.
- The BPC diode is longer (0.45 um) and no longer switched by FAST. The source drains sit 0.27 V below VDD at tt fast, and lower still in the slow range, where the weakly inverted sources need the most room at ff.
- The second-stage PMOS loads are 0.5 um long (were 0.3 um), which adds about 1.5 dB.

The second-stage NMOS and the first-stage common-mode devices moved together, so the common-mode loop still sets the second-stage current (see the first-stage common-mode note).

## Result

Loop testbench on the MDAC cell, feedback network and next stage as load, with the first stage since raised for noise (see the noise note):

| Corner | Range | DC gain (dB) | Phase margin (deg) | Crossover (MHz) | CM phase margin (deg) |
|---|---|---|---|---|---|
| tt | fast | 74.2 | 79.8 | 67.9 | 112.5 |
| tt | slow | 77.7 | 72.1 | 27.7 | 111.5 |
| ss | fast | 72.9 | 82.5 | 64.7 | 107.8 |
| ss | slow | 79.4 | 70.8 | 29.7 | 108.7 |
| ff | fast | 71.5 | 73.8 | 63.5 | 113.5 |
| ff | slow | 74.6 | 70.3 | 26.6 | 112.5 |

The smallest gain is at ff fast, where the NMOS sinks and cascode share O1 = 0.53 V and both sit within 0.04 V of saturation. The crossover in the fast range gives a closed-loop time constant of 2.35 ns at tt and 2.51 ns at ff.
