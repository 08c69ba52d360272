# Input pair length and offset

## What failed

With the first stage raised for noise (see the noise note), a 0.15 um input pair gave the lowest noise (170.6 uV at ff fast) and the fastest loop, but the otacm testbench gave an offset of -4.2 to +4.2 mV at ff fast (sigma 3.0 mV over five samples), against the specification's 2 mV. A 14-finger pair of the same length was no better (sigma 2.7 mV).

## Cause

The kit's mismatch model draws one length error of 2 nm sigma per device, whatever its area. At 0.15 um this is 1.3% of the length, and in the fast range at ff the pair runs at a gm/I near 10, where a current-factor error of that size is worth about 1.3 mV at the gate. The threshold shift of the short channel adds to it. Widening the pair does not help.

## Fix

The pair is 0.2 um long (10 fingers of 10 um). A 0.3 um pair brought the offset at ff fast to sigma 1.2 mV but added 80 fF of Cp and cut the crossover to 49 MHz, and 0.25 um sat in between (2.0 mV worst) with 177 uV of noise.

## Offset at ff in the fast range

At 0.2 um one of the five samples at ff fast was still outside the row (2.44 mV, sigma 1.6 mV over the five). Every other corner and range stayed inside 1.6 mV.

We found the dominant devices with scratch runs of the otacm testbench at ff fast, with mismatch on one group of devices at a time (mm_ok=0 on the rest) over seeds 1 to 30. Switching mismatch off on some devices changes the draws of the others, so the groups do not add, but their spread shows which dominates:

| Mismatch on | Sigma (mV) | Worst of 30 (mV) |
|---|---|---|
| Every device | 1.24 | 2.85 |
| Input pair | 1.28 | 3.63 |
| Input pair, length error only | 1.05 | 2.69 |
| Input pair, threshold and current factor only | 0.61 | 1.44 |
| PMOS sources | 0.36 | 0.96 |
| BN sinks | 0.35 | 0.72 |
| Common-mode sense devices | 0.34 | 0.71 |
| NMOS cascodes | 0.05 | 0.11 |

The pair's 2 nm length error is the largest single term, as the earlier note found. At ff fast the pair runs near gm/I = 10, where a 1% current-factor error is worth about 1 mV at the gate, so the length error acts mostly through the current factor and not through the threshold.

We then compared pair geometries on the offset alone, every device with mismatch, at ff fast:

| Pair | Sigma over seeds 1 to 30 (mV) | Worst of seeds 1 to 5 (mV) |
|---|---|---|
| 100u x 0.2u (before) | 1.24 | 2.44 |
| 110u x 0.22u | 1.10 | 2.11 |
| 100u x 0.25u | 1.07 | 2.00 |
| 110u x 0.25u | 1.03 | 1.91 |
| 125u x 0.25u | 0.97 | 1.79 |
| 100u x 0.3u | 1.03 | not run |
| 150u x 0.3u | 0.84 | not run |

A pair at 0.3u cuts the crossover by more than the loop can spare (the earlier note measured 49 MHz with 80 fF more Cp), so 0.25u is the longest we tried on the loop and noise benches.

## Attempt 1: 125u x 0.25u

The pair keeps ten fingers and its W/L of 500, so its current density, gm/I and gate overdrive stay where they were, and the length error is 0.8% of L instead of 1%.

| Bench | Command | Figure |
|---|---|---|
| otacm, 5 samples | `signoff sim signoff/keivo.toml otacm --corner tt,ss,ff --samples 5` | ota_offset -1.26 to 1.79 mV (worst at ff fast, sample 4); 1.29 mV tt fast, 0.76 mV ss fast, 1.15 mV ff slow at most |
| loop | `signoff sim signoff/keivo.toml loop --corner tt,ss,ff` | ota_phase_margin 70.8 to 82.6 deg, cm_phase_margin 108.5 to 113.5 deg, crossover 60.3 to 62.8 MHz fast |
| noise | `signoff sim signoff/keivo.toml noise --corner tt,ss,ff` | input_noise 158.7 to 178.1 uV, 178.1 uV at ff fast (175.1 uV before), Cp 389 to 394 fF fast |

The figures are from the final netlist, rerun after the pair's junction perimeters were corrected to its 12.5 um fingers (ota_offset and the noise estimates did not move, the phase margin at tt by less than 0.5 deg). All three rows are met on the schematic at tt, ss and ff in both ranges, and ota_stage2_current stays within 0.40 to 0.54. The price is noise margin. At ff fast the estimate is 1.9 uV under the 180 uV limit, against 4.9 uV before, because the larger gate adds to Cp.

The row holds on its five fixed seeds, but the sigma at ff fast is still 0.97 mV, so about one part in twenty-five would exceed 2 mV there. Closing that with margin needs the pair's length error to fall further, and each step in length or width costs Cp, which the noise estimate at ff cannot spare.

## Observation on the kit's length error

The kit draws one length error per instance, whatever its number of fingers. A ten-finger pair written as ten single-finger instances draws ten, and its length term falls by the square root of ten (pair sigma 0.79 mV against 1.28 mV over seeds 1 to 30, same geometry). Whether the drawn pair is simulated that way depends on how the extraction of mdac netlists its fingers. We did not use this, because it changes the model of the device and not the device.
