# Feedback capacitors kept part of the last residue when slow and hot

The core ramp missed residue_linearity with slow transistors at 1.08 V and 105 C. The Cf reset switches were too weak there to bring the output plates back to VCM within PH1.

## What failed

The locked corners put slow transistors at -40 C only. With ss devices at 1.08 V and 105 C and the ss corner's wcs passives, the core ramp in the fast range gave a line error of 0.653 mV against 0.5 mV, and a gain of 4.012 (`signoff run signoff/keivo_hot.toml`, extracted core). At tt the same deck gives 0.034 mV. In every segment the worst sample is the first one, which follows a residue step of about 500 mV, and the other samples of a segment lie close to its line.

## Cause

The residue remembered the previous conversion. A scratch copy of the core ramp deck holds the input at -62.5 mV, on the boundary between codes -1 and 0, and forces the code: either -1 in every cycle, or -1 and 0 in turn, so that each code -1 conversion follows a residue of -250 mV instead of +250 mV. The two differ only in the previous residue.

| Corner | Code -1 held | Code -1 after code 0 | Memory of a 500 mV step |
|---|---|---|---|
| ss, 1.08 V, 105 C, wcs | 251.32 mV | 250.55 mV | 0.77 mV (0.15%) |
| ss, 1.08 V, -40 C, wcs | 250.70 mV | 250.40 mV | 0.30 mV (0.06%) |

(Mean of the last four code -1 conversions of 16-cycle runs of that scratch deck, fast range, extracted core.)

In PH1 the output plate of each Cf returns to VCM through its reset switch, an NMOS with its gate on PH1. It passes 0.55 V with a gate at 1.08 V, so its overdrive is small, and at 105 C the lower mobility takes most of what is left. With a single 4 um by 1 um device the plate was still off VCM by 0.15% of the previous residue when PH1 ended, and that charge entered PH2 with Cf. At -40 C the threshold is higher but the mobility is about twice as large, and the memory there is less than half of the hot figure.

The core ramp at this corner runs in CI from signoff/keivo_hot.toml, and residue_linearity stands in the pending list until the reset is mended.
