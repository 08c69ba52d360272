# Feedback capacitors kept part of the last residue when slow and hot

The core ramp missed residue_linearity with slow transistors at 1.08 V and 105 C. The Cf reset switches were too weak there to bring the output plates back to VCM within PH1.

## What failed

The locked corners put slow transistors at -40 C only. With ss devices at 1.08 V and 105 C and the ss corner's wcs passives, the core ramp in the fast range gave a line error of 0.653 mV against 0.5 mV, and a gain of 4.012 (`signoff run signoff/keivo_hot.toml`, extracted core). At tt the same deck gives 0.034 mV. In every segment the worst sample is the first one, which follows a residue step of about 500 mV, and the other samples of a segment lie close to its line.

## Cause

The residue remembered the previous conversion. A scratch copy of the core ramp deck holds the input at -62.5 mV, on the boundary between codes -1 and 0, and forces the code: either -1 in every cycle, or -1 and 0 in turn, so that each code -1 conversion follows a residue of -250 mV instead of +250 mV. The two differ only in the previous residue.

| Corner | Cf reset | Code -1 held | Code -1 after code 0 | Memory of a 500 mV step |
|---|---|---|---|---|
| ss, 1.08 V, 105 C, wcs | 4 um by 1 um | 251.32 mV | 250.55 mV | 0.77 mV (0.15%) |
| ss, 1.08 V, 105 C, wcs | four 4 um by 1 um fingers | 250.74 mV | 250.76 mV | -0.02 mV |
| ss, 1.08 V, -40 C, wcs | 4 um by 1 um | 250.70 mV | 250.40 mV | 0.30 mV (0.06%) |
| ss, 1.08 V, -40 C, wcs | four 4 um by 1 um fingers | 250.54 mV | 250.39 mV | 0.15 mV (0.03%) |

(Mean of the last four code -1 conversions of 16-cycle runs of that scratch deck, fast range, extracted core.)

In PH1 the output plate of each Cf returns to VCM through its reset switch, an NMOS with its gate on PH1. It passes 0.55 V with a gate at 1.08 V, so its overdrive is small, and at 105 C the lower mobility takes most of what is left. With a single 4 um by 1 um device the plate was still off VCM by 0.15% of the previous residue when PH1 ended, and that charge entered PH2 with Cf. Four times the width leaves nothing measurable hot, while four times the width of the PH1 output short, with the old reset, left 0.85 mV (design note on residue memory). At -40 C the threshold is higher but the mobility is about twice as large, so the switch was stronger cold, and half of the 0.30 mV memory there was the reset's. The other half was not traced.

## Fix

xreset_p and xreset_n in cells/mdac.spice are four fingers of 4 um by 1 um, drawn as one four-finger device on each side in layout/mdac.tcl, in the same row as before. The wider drain adds a few fF of junction to each feedback plate, which joins the output in PH2 through the series switches.

Results on the drawn core after the change (`signoff run signoff/mdac.toml` passes drc, lvs, pex and its row; the area stays about 201,000 um2):

| Run | Corner | Before | After |
|---|---|---|---|
| core ramp, line error (fast) | ss, 1.08 V, 105 C, wcs | 0.653 mV | 0.197 mV |
| core ramp, gain (fast) | ss, 1.08 V, 105 C, wcs | 4.012 | 4.008 |
| core ramp, line error (fast) | tt / ss / ff | 0.034 / 0.444 / 0.018 mV | 0.035 / 0.416 / 0.018 mV |
| core ramp, gain (fast) | tt / ss / ff | 3.997 / 4.003 / 3.992 | 3.997 / 4.003 / 3.992 |
| ota_phase_margin, fast / slow | tt, ss, ff | 62.0 to 74.9 deg | 61.9 to 74.8 deg |
| input_noise at 105 C | tt, ss, ff | 157.5 to 176.2 uV | 157.1 to 176.0 uV |

After the change the first sample of a segment no longer stands out at ss, 1.08 V, 105 C; the worst sample there is the last one of segment -3, at about +350 mV of residue. At ss, -40 C the first samples still lie 0.10 to 0.42 mV above their lines, and 0.15 mV of memory for a 500 mV step is left there, from a source not traced.

The "before" figures at ss_hot are from `signoff run signoff/keivo_hot.toml` on the old core, those at the locked corners from the CI run of the previous release; the "after" ones from the clean-clone CI run of commit 566f8ee, which gave the same values as the design runs (`signoff sim` of the ramp at ss_hot and at tt, ss and ff fast, and of the loop and noise benches). Every figure of every row after the change is in the README with that run.

## Whole stage

The stage bench's fast-range figures moved with the change, from 73.22 / 63.03 / 75.04 dB to 71.44 / 70.99 / 71.65 dB at tt / ss / ff (CI run of commit 566f8ee). The old core in the same deck at tt and ss gave 73.22 and 63.03 dB again (scratch configuration with the old schematic and extraction), with the same codes and dither bits as the new records. In both, the first recorded sample carries most of the error, since the deck starts its sine about 0.5 ns before it is taken (listed in `signoff/pending`). Its fit error went from -0.50 to +0.63 mV at tt and from -1.66 to +0.55 mV at ss. Without it the records give 82.31 and 82.38 dB at tt, 73.55 and 75.12 dB at ss (old and new).

The new residues differ from the old ones mainly by a term in phase with the input's slope, 5.2 mV at tt and 9.8 mV at ss at the residue, as if the MDAC sampled 52 ps and 98 ps later. PH1E falls at the same time to within 0.1 ps in both runs. The cause was not traced. The fit takes such a shift into its phase, and the flash-to-MDAC error it would add shows in no row: stage_peak_residue is 377.1 and 378.3 mV at tt and ss fast against 378.5 and 382.0 mV before.

## Coverage

signoff/keivo_hot.toml runs the core ramp at ss, 1.08 V and 105 C with the wcs passives in the fast range and judges residue_linearity and interstage_gain there, in CI. The locked corners stay as they are.
