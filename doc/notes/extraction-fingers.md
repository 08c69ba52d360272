# Extracted MDAC core simulated finger by finger

## What failed

Magic writes every gate finger of the drawn core as a transistor of its own. The extraction of mdac held 502 MOS instances where the schematic has 114 devices, and the whole-stage deck went from about 800 to 1194 PSP instances. Run time follows instances times time points (Toolchain notes for keivo, ngspice), and the CI run of the first drawn release took 108 minutes on 8 cores against the 60 that the corners need.

## Fix

layout/merge.py reads Magic's extraction (`signoff extract signoff/mdac.toml mdac`, run by `make build`) and writes build/extracted/mdac-merged.spice, which signoff/keivo.toml names as the extracted netlist of mdac. Fingers of one model, width and length that share gate, bulk and the pair of diffusion nets become one instance with `m` copies of a finger. Each copy carries the group's mean drain and source geometry, taken on each net, since fingers alternate their drain and source. Transistors with all four terminals on one net and capacitors with both plates on one net, the dummies, are dropped. Every wiring capacitance passes through unchanged.

ngspice multiplies currents and charges by m, so the merged netlist is the same circuit. On the loop bench at tt both netlists give 72.60 and 64.35 deg of phase margin and 103.3 and 106.0 deg of common-mode margin (fast and slow), equal to the last digit printed (`signoff sim signoff/keivo.toml loop --corner tt` against the same run on Magic's netlist). A 12-cycle stage run at tt fast gave the same residues within 0.1 uV with 7294 accepted points against 7291. Transient load time fell from 273.6 s to 236.6 s with the other cores busy, and to 196 s in a quieter run of the same length.

signoff/mdac.toml, the drawn block's own configuration, still simulates Magic's netlist as it comes.

## Fingers are not folded into ng

The fingers could instead become one device with ng fingers and the total width, as the schematic writes them. That is not the same circuit in the kit's PSP model. With equal total junction geometry, an NMOS of ten 12.5 um fingers at l = 0.25 um, biased at 0.6 V, reads (ngspice .ac at 1 MHz, tt):

| Form | Drain current | Gate capacitance | Drain capacitance |
|---|---|---|---|
| ng = 10, w = 125 um | 40.36 mA | 235 fF | 102 fF |
| ten single fingers (m = 10, w = 12.5 um) | 40.36 mA | 280 fF | 125 fF |
| ng = 1, w = 125 um | 49.58 mA | 285 fF | 130 fF |

The currents agree, since PSP takes the width of one finger for its narrow-width effects, but a device with ng fingers has about a sixth less gate and drain capacitance. A loop run with the fingers folded into ng gave 2.4% more unity-gain frequency than Magic's netlist. So we keep Magic's single fingers, multiplied. The schematic, which writes ng, carries that much less device capacitance than the drawn core, and part of each schematic-to-extraction change of settling comes from it.
