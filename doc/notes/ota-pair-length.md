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

## Offset at ff fast with the present draws

The bias cell now sits ahead of the OTA in the otacm deck with more devices, so the OTA takes new mismatch draws (see the note Output common mode at every corner, Results). With the netlist of attempt 1 and the deck as it stands, the schematic gives:

| Bench | Command | Figure |
|---|---|---|
| otacm, 40 samples | `signoff sim signoff/keivo.toml otacm --corner ff --samples 40 --at fast_range=1` | offset sigma 1.37 mV, -3.80 to 2.86 mV, 5 of 40 outside 2 mV; stage2_ratio 0.366 to 0.516 |
| otacm, 5 samples | `signoff sim signoff/keivo.toml otacm --corner tt,ss,ff --samples 5` | offset -1.01 to 2.17 mV, missed at ff fast, sample 2; stage2_ratio 0.437 to 0.583 |
| loop | `signoff sim signoff/keivo.toml loop --corner tt,ss,ff --schematic` | ota_phase_margin 70.3 to 83.0 deg, cm_phase_margin 101.1 to 110.7 deg, crossover 60.9 MHz at ff fast |
| noise | `signoff sim signoff/keivo.toml noise --corner tt,ss,ff --schematic` | input_noise 157.5 to 176.7 uV, 176.7 uV at ff fast with Cp 360 fF |

Holding 2 mV over the draws, and not only on the five fixed seeds, takes a sigma near 0.67 mV at ff fast, three sigma inside the row.

The per-group runs were repeated on this netlist with scratch copies of the otacm deck (schematic), as before with mismatch on one group at a time (mm_ok=0 on the rest of the OTA), seeds 1 to 40, ff fast:

| Mismatch on | Sigma (mV) |
|---|---|
| Every device | 1.36 |
| Input pair | 1.16 |
| PMOS sources | 0.34 |
| BN sinks | 0.32 |
| Common-mode sense devices | 0.33 |
| NMOS cascodes and PMOS cascodes | 0.05 |
| Second stage and loads | 0.03 |

Without the pair the three other groups add to 0.57 mV, and the pair's threshold term alone is 0.56 mV at 125u x 0.25u, so 0.67 mV needs the pair and the other groups cut together.

## Pair geometry against gate capacitance

We measured the pair's length term directly, with the nominal ff models at 105 C in the fast range: one side's L raised by 2 nm, the change in offset read from the otacm deck, and the threshold term taken as 2.2 mV um over the root of the gate area. The pair carries the tail current of attempt 1 in every row.

| Pair | Length term (mV) | Threshold term (mV) | Pair sigma (mV) | gm/I (1/V) | Cgg per side (fF) |
|---|---|---|---|---|---|
| 125u x 0.25u | 0.84 | 0.56 | 1.01 | 9.6 | 174 |
| 200u x 0.25u | 0.42 | 0.44 | 0.61 | 11.0 | 265 |
| 250u x 0.25u | 0.32 | 0.39 | 0.51 | 11.6 | 327 |
| 150u x 0.3u | 0.65 | 0.46 | 0.80 | 9.6 | 268 |
| 200u x 0.3u | 0.38 | 0.40 | 0.55 | 10.4 | 349 |
| 175u x 0.35u | 0.50 | 0.40 | 0.64 | 9.6 | 383 |
| 200u x 0.4u | 0.37 | 0.35 | 0.51 | 9.5 | 519 |

At a fixed gm/I the pair's sigma falls only as the root of its gate capacitance, whatever the length. Raising gm/I does better. The length term falls faster than the current-factor error over gm/I would (0.59 mV a side at 125u x 0.25u, where a 0.8% current-factor error alone gives 0.83 mV), which points to the threshold shift of the same length error opposing it, though we did not separate the two. A wider pair at 0.25 um is therefore cheaper in Cp than a longer one. At the same gate capacitance, 200u x 0.25u gives 0.61 mV and 150u x 0.3u gives 0.80 mV.

## Attempt 2: 200u x 0.25u with a larger Cc

The pair keeps 0.25 um and goes to ten fingers of 20 um at the same tail current, so gm/I rises from 9.6 to 11 and gm1 by about 15%. Cc goes from 33 um to 35.4 um square (1.64 to 1.88 pF) in proportion, which holds the first-stage noise down against the larger Cp. Nothing else changes.

| Bench | Command | Figure |
|---|---|---|
| otacm, 40 samples | `signoff sim signoff/keivo.toml otacm --corner ff --samples 40 --at fast_range=1` | offset sigma 0.895 mV, -2.31 to 1.80 mV, 2 of 40 outside 2 mV; stage2_ratio 0.365 to 0.516 |
| otacm, 5 samples | `signoff sim signoff/keivo.toml otacm --corner tt,ss,ff --samples 5` | offset -1.33 to 1.10 mV (worst ss slow, sample 1), 1.10 mV at ff fast at most; stage2_ratio 0.428 to 0.582 |
| loop | `signoff sim signoff/keivo.toml loop --corner tt,ss,ff --schematic` | ota_phase_margin 71.9 to 84.0 deg, cm_phase_margin 102.5 to 111.7 deg, crossover 55.0 MHz at ff fast, 58.4 MHz at tt fast |
| noise | `signoff sim signoff/keivo.toml noise --corner tt,ss,ff --schematic` | input_noise 156.7 to 178.1 uV, 178.1 uV at ff fast with Cp 562 fF |

The figures are from the schematic, the loop and noise benches included. The bench's Cp rose by 200 fF, about twice the pair's added gate capacitance, and its noise at ff fast went from 176.7 to 178.1 uV.

The crossover at ff fast fell by 10%, because beta fell with Cp while gm1 and Cc rose together. We tried to win it back with more current, on the same pair, with the same benches on the schematic at ff:

| Variant | Offset sigma, 40 samples (mV) | stage2_ratio, 40 samples | Noise, ff fast (uV) | Crossover, ff fast (MHz) |
|---|---|---|---|---|
| Attempt 2 as above | 0.895 | 0.365 to 0.516 | 178.1 | 55.0 |
| Tail 48 fingers, sinks 32 | 0.905 | 0.169 to 0.323 | 179.0 | 57.4 |
| Tail 48 fingers, sinks 30 | 0.915 | 0.305 to 0.451 | 178.2 | 58.7 |
| Tail 51, sources 16, sinks 33, sense devices 5 wide, second stage 15, loads 50, Cc 36 um | 0.957 | 0.381 to 0.532 | 178.9 | 59.3 |

The folded difference that the sense devices carry is 131 uA a side at ff fast, a small remainder of 484 uA of pair and 285 uA of source current less 638 uA of sink current, so the sinks must follow the tail within a finger or the second-stage current moves. With the sinks matched, the extra tail current raises the pair's current density and lowers its gm/I, which undoes part of the gain in offset, and the extra sink and source current adds noise. The last row also scales the second stage, so stage2_ratio and the common-mode replica keep their weights, and costs about 0.6 mW at tt fast. None of these beats the plain attempt 2.

Attempt 2 meets the five fixed samples at every corner, and the loop and noise rows, on the schematic. It does not meet the row over the draws, since the sigma at ff fast is 0.90 mV and not 0.67 mV, and it costs 1.4 uV of noise margin (1.9 uV left at ff fast) and 10% of the crossover at ff fast.

## Attempt 3: the other groups cut, on top of attempt 2

With the pair of attempt 2, the other groups were 0.29 mV (sources), 0.28 mV (sinks) and 0.29 mV (sense devices) at ff fast. Attempt 3 cuts two of them:

- The PMOS sources go from 0.5 um to 1 um (13 fingers of 13.75 um). At 0.5 um their 2 nm length error is 0.4% of their current, which reaches the input through gm1 whatever the source gm/I, about 0.25 mV a side by estimate against about 0.15 mV from their threshold. At 1 um the length error is halved and the gate area is 3.4 times larger. Their gm also falls (0.42 of gm1 at ff fast against 0.45), and the first-stage noise at ff fast with it, from 92.3 to 89.9 uV.
- The common-mode sense stacks go from four devices high and four fingers wide to eight high and eight wide. The equivalent W/L and the current stay the same, so each stack is still a sixth of a second-stage device and the second-stage current follows the folded current as before, but the gate area is four times larger.
- The sinks stay. At ff fast they sit 0.01 to 0.03 V above the saturation voltage that the model reports, so no longer channel fits.

A 1 um source of the same W/L carries 8% more than a 0.5 um one at ff, 11% more at tt and 15% more at ss (DC points, fast range), because of the lower long-channel threshold, so its fingers are narrower. The BCM replica copies the sources with two fingers, and its copy goes to the same 13.75 um by 1 um fingers. With 14.1 um fingers in the OTA and the copy left at 0.5 um, the nominal output common mode moved to +7.5 mV at ff fast and -8.3 mV at ss fast, against -1.2 and -0.8 mV before. The finger width sets the second-stage current in the slow range against the first-stage output level at ff slow. At 14.1 um stage2_ratio reached 0.665 in the slow range, and at 13.5 um the nominal first-stage common mode at ff slow fell to 0.391 V, against 0.39 V needed by the NMOS cascodes, so we took 13.75 um.

| Bench | Command | Figure |
|---|---|---|
| otacm, 40 samples | `signoff sim signoff/keivo.toml otacm --corner ff --samples 40 --at fast_range=1` | offset sigma 0.836 mV, -1.99 to 1.31 mV, none of 40 outside 2 mV; stage2_ratio 0.313 to 0.466 |
| otacm, 5 samples | `signoff sim signoff/keivo.toml otacm --corner tt,ss,ff --samples 5` | offset -1.10 to 1.20 mV (worst ff fast, sample 2); stage2_ratio 0.387 to 0.641; first-stage common mode 0.393 V at ff slow at least |
| loop | `signoff sim signoff/keivo.toml loop --corner tt,ss,ff --schematic` | ota_phase_margin 69.1 to 81.8 deg, cm_phase_margin 105.1 to 114.4 deg, crossover 53.8 MHz at ff fast, 57.6 MHz at tt fast |
| noise | `signoff sim signoff/keivo.toml noise --corner tt,ss,ff --schematic` | input_noise 155.4 to 177.1 uV, 177.1 uV at ff fast with Cp 566 fF |

All on the schematic. At ss fast the sources sit 0.06 V and their cascodes 0.01 V above saturation, against 0.07 and 0.02 V before. The nominal output common-mode error of the otacm deck (`--samples 0 --at fast_range=1,0`) stays within 1.5 mV at tt, ss and ff in both ranges, as before. The OTA's supply current at tt fast from the DC point is 2.36 mA against 2.39 mA before, so the stage power does not rise. The stage bench was not run.

The per-group runs (scratch copies of the otacm deck, seeds 1 to 40, ff fast, other devices of the OTA without mismatch) show where the sigma now sits:

| Mismatch on | Attempt 1 (mV) | Attempt 2 (mV) | Attempt 3 (mV) |
|---|---|---|---|
| Every device | 1.36 | 0.88 | 0.83 |
| Input pair | 1.16 | 0.70 | 0.70 |
| PMOS sources | 0.34 | 0.29 | 0.16 |
| BN sinks | 0.32 | 0.28 | 0.28 |
| Common-mode sense devices | 0.33 | 0.29 | 0.14 |

Attempt 3 meets the five fixed samples at every corner, and the loop, noise and stage2_ratio rows, on the schematic. Its sigma at ff fast is 0.84 mV, so for a normal spread about 1.7% of draws would still fall outside 2 mV there, and the row is not met with the margin it needs. Its costs are those of attempt 2 (2.9 uV of noise margin left at ff fast, 53.8 against 60.9 MHz of crossover at ff fast), a narrower stage2_ratio margin at ff fast over the draws (0.313 at least against 0.366), and layout: the sources grow from 52 to 179 um2 of gate each, and the sense stacks from 64 to 256 fingers.

## Where the row stands

The pair's sigma of 0.70 mV is now most of the 0.83 mV. Bringing it to about 0.5 mV takes a 250u x 0.25u pair, about 60 fF more gate capacitance a side than attempt 2, which on the bench's measure of Cp (twice the gate capacitance added) would put the noise at ff fast at about 182 uV from the sampling and feedback-factor terms alone. Buying that back with Cc and gm1 means more tail current, and with it a higher current density in the pair, which the current variants of attempt 2 show losing more offset than it gains. The sinks cannot be made longer at ff fast. The crossover lost in both attempts has not been checked against the ramp's gain and line rows, which run on the extracted core.

Neither attempt met the row with that margin, so the OTA and bias netlists stay at attempt 1, and the row still misses at ff fast on sample 2 (2.17 mV). The best figure is that of attempt 3, a sigma of 0.84 mV at ff fast.
