# Output common mode at every corner

The passive CMFB holds the residue common mode where the refresh capacitors give up no charge in PH2. With BCM on one plate and VCM on the other in PH1, that puts the output common mode at VCM plus two errors:

- the replica error, CMI - BCM, where CMI is the gate voltage that the second-stage PMOS loads need for the second-stage current at an output of 0.55 V;
- the charge error, the clock and switch charge that reaches a refresh top plate between the moment its BCM switch opens and the moment its CMO switch opens, over the refresh capacitance.

## What failed

The start-up row (residue common mode at most 20 mV off VCM at the end of the last PH2, 2 us after the supply ramp) missed at tt in the fast range with the drawn core, and the crossed corner ff, 1.32 V, 105 C with wcs passives missed in the slow range (21.1 mV). A shortened copy of the start-up deck (whole stage, extracted core, 0.65 to 1 us, read as the bench reads it) gave these settled values before any change:

| Corner, range | Output common mode - VCM | CMI - BCM | Charge error |
|---|---|---|---|
| tt fast | -27.1 mV | -9.6 mV | -17.5 mV |
| ss fast | -4.4 mV | +4.3 mV | -8.7 mV |
| ff fast | -9.2 mV | +4.9 mV | -14.1 mV |
| tt fast, schematic core | -9.5 mV | -10.4 mV | +0.9 mV |

tt fast was the worst because both errors were negative there. At ss and ff the replica error is positive and cancelled part of the charge error.

## Cause

### Replica error

The OTA's first-stage common-mode loop sets the second-stage current to about three times half the tail current plus a folding source less a sink. The tail has no cascode, and its source-drain voltage (0.24 V at ss, 0.42 V at tt, 0.62 V at ff, fast range) differs from that of its reference (0.24 to 0.29 V), so the tail current and with it the second-stage current move by several percent against the bias currents. The BCM diode was one load finger on a share of IREF. The load current per finger over the diode current came out at 0.95 to 1.14, and the diode's source-drain voltage was its gate voltage, not VDD - 0.55 V.

The DC point of the otacm deck with the nominal sample (schematic OTA and bias, `signoff sim signoff/keivo.toml otacm --samples 0 --at fast_range=1,0`, and the crossed configuration for ff, 1.08 V, 105 C) gives the replica error as the output common-mode error:

| Corner | Fast range | Slow range |
|---|---|---|
| tt, 1.2 V, 27 C | -11.4 mV | -5.5 mV |
| ss, 1.08 V, -40 C | +2.5 mV | +3.1 mV |
| ff, 1.32 V, 105 C | +4.6 mV | -7.0 mV |
| ff, 1.08 V, 105 C | +13.2 mV | -2.9 mV |

The loop bench's DC point on the extracted core gives the same within 1 mV.

### Charge error

Moving the couplings between the refresh plates and the clock nets of the extracted core to VSS in the tt fast deck separated the parts:

| Couplings moved to VSS | Output common mode - VCM |
|---|---|
| none | -27.1 mV |
| PH1, PH1B, PH2, PH2B, PH1E on all four plates and CMO | -11.2 mV |
| the same on the top plates and CMO only | -11.3 mV |
| the same on the bottom plates only | -27.0 mV |
| PH1 and PH1B on the top plates only | -19.3 mV |
| PH2 and PH2B on the top plates only | -19.0 mV |

Only the top plates count. A bottom plate sits on a driven node in both phases, and CMO is never reset, so a clock that returns to its level returns its charge there. A top plate is reset to BCM in every PH1, so what a clock puts on it while it is joined to CMO, or while it floats on its way there, stays on CMO. Between the opening of a top plate's BCM switch and the opening of its CMO switch, PH1B rises by almost VDD, PH2B falls by almost VDD, and PH2 has risen and only begun to fall. Each top plate had 3.9 fF to PH1B against 2.0 fF to PH2B, and 4.1 fF to PH2 against 2.1 fF to PH1, so these steps did not cancel.

Most of that coupling came from the routing. The CMFB nets took the far tracks of each channel, so each switch's drain stub ran about 20 um beside its own gate stub across the channel, and the plate tracks then ran about 200 um alongside the PH2 or PH1B track, 3.2 um away, to their trunks.

## Fix

### BCM from a half-circuit replica

The bias cell now makes BCM from a copy of half the OTA at the OTA's finger sizes and densities (cells/bias.spice, BCM replica). Three tail fingers and two source fingers less four sink fingers carry one seventh of the folded difference, and weigh the tail, source and sink as the OTA's 21, 13 and 27 fingers do, to within a finger. The copy of the input pair sits on VCMI and sets the replica tail's drain, so the tail's source-drain voltage is copied too. The difference runs through one common-mode sink stack, which sets a copy of the first-stage output level, and one second-stage finger on that level feeds four 2.32 um load fingers. A differential pair compares the load copy's drain with VCM and drives BCM through a diode, so that the copies see the output's own voltages. The bias cell gained VCM and VCMI ports.

The replica's second-stage copy carries 1.12 twelfths of the second-stage current, because its sink stack runs at 8/7 of the OTA's density, and the load fingers are narrowed to match. Each step was checked on the otacm DC point over nine supply and temperature points (tt, ss and ff at their corners, ff at 1.08 V, 105 C, and tt, ss and ff at the opposite extremes), both ranges:

| BCM source | Replica error, 18 points |
|---|---|
| one load finger on 10 uA from IREF | -21.0 to +13.2 mV |
| the copy, load copy diode-connected, sink fingers 6.75 um wide | -14.9 to +6.1 mV |
| the copy at the OTA's finger widths, diode-connected | -12.1 to +6.1 mV |
| the copy with its drain held at VCM, four 2.5 um load fingers | -11.3 to -4.4 mV |
| the copy with its drain held at VCM, four 2.32 um load fingers | -2.1 to -0.6 mV |

The 6.75 um sink fingers carried 2 to 5% more current per width than the OTA's 6 um fingers, which the folded difference multiplies by four. A diode-connected load copy sits at 0.45 to 0.95 V instead of 0.55 V and left up to 12 mV at ff.

The replica's own common-mode loop has 0.3 pF on the first-stage copy (84 to 86 degrees), and the VCM loop has 2 pF on the load copy's drain as its dominant pole (73 to 76 degrees with 0.5 pF on BCM, 56 to 58 degrees with 1.35 pF), from AC loop-gain runs of the bias cell at tt, ss, ff and ff 1.08 V in both ranges. The diode carries about 20 uA in the fast range, so BCM stays near 3 kohm for the refresh capacitors.

With mismatch (30 seeds, tt, otacm deck), the output common-mode error went from a mean of -12.1 mV and a sigma of 6.1 mV to -0.1 mV and 5.9 mV in the fast range, and from -6.2 and 6.4 mV to +0.3 and 5.7 mV in the slow range. The copy adds about 180 uA to the bias cell in the fast range and 47 uA in the slow range at tt (0.22 mW and 0.06 mW at 1.2 V).

### CMFB tracks next to the devices

The layout script now gives the quiet nets (CMO, CMI, BCM, VCM and the four plates) the tracks next to the devices, then a VSS shield track between two empty tracks, then the other nets. The shield runs on to the last quiet trunk. The drain stubs of the CMFB switches are now short, and no clock track runs beside a plate track. Each top plate now has 0.7 to 1.0 fF to each of PH1, PH1B, PH2 and PH2B, about equal for each pair. `signoff run signoff/mdac.toml` passes drc, lvs, pex, its phase margin row (62.0 degrees worst, ff slow) and its layout fault. The core grew by 5.6 um in height, to 201,000 um2 (`mdac.area_um2`).

## Results

Start-up row after both changes (`signoff sim signoff/keivo.toml startup --corner tt,ss,ff --out build/sim/cm_startup -j 3`, extracted core):

| Corner | Range | Common mode - VCM, signed | cm_error_mv | diff_error_mv |
|---|---|---|---|---|
| tt | fast | -4.12 mV | 4.12 | 0.099 |
| tt | slow | -1.62 mV | 1.62 | 0.050 |
| ss | fast | -0.29 mV | 0.29 | 0.029 |
| ss | slow | -1.32 mV | 1.32 | 0.019 |
| ff | fast | -7.72 mV | 7.72 | 0.130 |
| ff | slow | -2.50 mV | 2.50 | 0.099 |

Every run went through, tt and ff in the slow range included, which had stopped in the supply ramp and at a CLK edge before. That is one run each and says nothing yet about their stop rate. In the slow range the common mode settles within 2 mV of its final value by about 1.3 us (ff starts from +116 mV at the second conversion).

Crossed corners after both changes (`signoff sim signoff/crossed/keivo-crossed.toml startup --out build/sim/cm_crossed -j 2`, extracted core):

| Corner | Range | Common mode - VCM, signed | diff_error_mv |
|---|---|---|---|
| ff, 1.08 V, 105 C, bcs | fast | -5.97 mV | 0.107 |
| ff, 1.08 V, 105 C, bcs | slow | -1.79 mV | 0.063 |
| ss, 1.08 V, -40 C, bcs | fast | -1.44 mV | 0.069 |
| ss, 1.08 V, -40 C, bcs | slow | stopped at 83 ns, timestep too small at node vdd, in the supply ramp | |
| ff, 1.32 V, 105 C, wcs | fast | -6.49 mV | 0.123 |
| ff, 1.32 V, 105 C, wcs | slow | stopped at 1.51 us, timestep too small at node vdd | |

The ss stop is of the kind described in the note on start-up runs stopped during the supply ramp. The ff stop came later, as the ff slow run of the main configuration did before these changes (at 1.1 us, at a CLK edge). Neither is a common-mode result. Copies of the two slow-range decks with the REFP source resistance raised by 1 milliohm (scratch runs of the same netlists) gave:

- ss, 1.08 V, -40 C, bcs, slow: ran through, -1.80 mV at the last conversion (1.90 us), diff_error_mv 0.014;
- ff, 1.32 V, 105 C, wcs, slow: stopped again at 1.512 us, and so did a copy with 2 milliohm. Up to there the common mode follows the ff slow run of the main configuration within 0.5 mV (+6.35, +1.14, -0.85 mV at 1.1, 1.3 and 1.5 us, against +6.66, +0.94, -1.29 mV), which ends at -2.50 mV. The row has no value there.

The shortened deck splits the two that are left at tt and ff, fast range:

| Corner, core | Common mode - VCM | CMI - BCM | Charge error |
|---|---|---|---|
| tt, extracted | -4.1 mV | -1.0 mV | -3.1 mV |
| ff, extracted | -7.7 mV | -1.0 mV | -6.7 mV |
| ff, schematic | -3.7 mV | -1.3 mV | -2.4 mV |
| tt, schematic | -1.6 mV | -1.4 mV | -0.2 mV |

The loop, noise and otacm benches at tt, ss and ff (`signoff sim signoff/keivo.toml loop noise otacm --corner tt,ss,ff`, before and after) moved by less than the last digit that matters:

| Figure | Before | After |
|---|---|---|
| OTA phase margin, worst (ff slow) | 62.05 deg | 62.02 deg |
| CM phase margin, worst (ss fast) | 93.9 deg | 95.2 deg |
| Input noise, worst (ff fast, 105 C) | 176.15 uV | 176.16 uV |
| OTA second-stage ratio, 30 samples | 0.396 to 0.535 | 0.437 to 0.583 |
| OTA offset, 30 samples | -1.26 to 1.79 mV | -1.01 to 2.17 mV |
| Output common mode, otacm, 30 samples | -14.1 to +13.6 mV | -9.9 to +2.4 mV |

Two more benches read at tt, fast range, after the change: the core ramp (`signoff sim signoff/keivo.toml ramp --corner tt --at fast_range=1`, extracted core) gives a gain of 3.9973, a line error of 0.034 mV and a peak residue of 346.9 mV, against 3.9964, 0.039 mV and 347.0 mV in the release table, and the thresholds bench (five samples) gives 4.5 to 9.0 mV.

The otacm samples are different draws after the change. The kit draws mismatch per device in netlist order, and the deck places the bias cell, which now has more devices, ahead of the OTA. With the OTA placed first, so that both bias cells see the same OTA draws, the offsets agree within 0.04 mV (ff fast, six seeds: -1.525 and -1.520 mV, 2.149 and 2.137 mV). With the OTA placed first and the new bias cell, the offset's sigma at ff fast is 1.2 mV over 40 seeds and 5 of the 40 exceed 2 mV, so the five fixed samples of the offset row pass or miss by the draw. With the new draws, sample 2 at ff fast gives 2.17 mV.

## Left open

- The crossed corners ss, 1.08 V, -40 C and ff, 1.32 V, 105 C in the slow range, whose runs stopped in the configuration's run set; the ff one stops at 1.512 us in every copy run.
- About -3 mV of charge error at tt and -7 mV at ff, fast range, of which the schematic core shows -2.4 mV at ff. At tt fast, moving the 0.7 to 1.0 fF of clock coupling left on each top plate to VSS gave -4.0 mV, moving every coupling of BCM to VSS gave -4.2 mV, and a VCM source of 0.5 ohm in place of 20 ohm gave -4.1 mV, against -4.1 mV. The rest of the difference between the schematic and the extracted core is therefore none of these, and was not traced further.
- The offset row's margin, which the OTA's input pair sets, not the bias.
