# MDAC residue polarity

## What failed

The first netlist returned each feedback capacitor to the output of the opposite side and drove the positive OTA input from the positive summing node. The loop was stable, but the residue came out inverted (OUTP - OUTN = -4 (VIN - DAC)) at tt in the fast range.

## Cause

With bottom-plate sampling and a non-flip-around array, the output plate of Cf on one side moves by +Cs/Cf times the drop of that side's bottom plates, so it must return to the output of its own side. Negative feedback then needs each summing node on the opposite OTA input.

## Fix

The positive summing node now drives the OTA INN input and its Cf returns through the series switch to FBP, and the other side mirrors it. The dither unit then subtracts G r Vref/16 as the plan requires, which the scratch testbench confirms.
