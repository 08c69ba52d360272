# OTA noise

## Design

The input-referred noise at 105 C is the sampled kT/C of the array plus the OTA noise integrated over the PH2 closed loop. For a Miller OTA the first-stage part is about 2kT n / (beta Cc G^2), where n is the total drain noise of the first stage over that of the input pair. It does not depend on gm1 once the crossover is fixed, so the only ways down are a larger Cc with gm1 raised in proportion, a smaller n and a larger beta (less Cp).

We measured the kit's drain noise at the operating point (PSP, 4kT gamma gm): gamma is 1.35 for the PMOS pair, 1.45 for the PMOS tail and sources, and about 0.77 for the NMOS sinks and cascodes. The PMOS sources are therefore the costliest devices per unit of gm.

## What failed

The first cut gave 175 to 196 uV against the specification's 180 uV, with 182 to 196 uV at tt and ff. At ff fast the first stage alone was 132 uV (input pair 88, PMOS sources 74, BN sinks 56, common-mode devices 28), with Cc = 0.9 pF, and Cp was 237 fF.

## Fix

- Cc went from 0.9 pF to 1.64 pF (33 um square).
- The tail went from 14 to 42 fingers of the BP reference (920 uA fast at tt), so gm1 roughly doubles and the crossover in the fast range rises to 63 to 68 MHz.
- The sources went from 7 to 13 fingers only, about 0.3 of the tail instead of 0.5. The sinks then carry 0.8 of the tail, which keeps the NMOS cascodes on for the largest PH2 step at the summing nodes (about 90 mV differential).
- The input pair went from 8 to 10 fingers of 10 um by 0.2 um. More width would lower n but adds about 2 fF of Cp per micrometre, which costs more in beta and sampling noise than it saves.
- The top-plate switches went from 40 um to 24 um, which removes about 15 fF of Cp.
- The second stage went from 8 to 12 fingers and the loads from 24 to 40, which keeps the second pole well above the higher crossover.

## Result

Noise testbench at 105 C (signoff noise bench), after the fix:

| Corner | Range | Cp (fF) | Sampling (uV) | Cf reset (uV) | Dither (uV) | OTA first stage (uV) | OTA second stage (uV) | Total (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 283 | 116.0 | 46.8 | 23.4 | 92.4 | 49.1 | 164.7 |
| tt | slow | 261 | 115.3 | 46.7 | 23.4 | 95.9 | 44.2 | 164.8 |
| ss | fast | 288 | 110.0 | 44.7 | 22.4 | 90.1 | 49.1 | 158.5 |
| ss | slow | 266 | 109.4 | 44.6 | 22.3 | 92.0 | 43.8 | 157.7 |
| ff | fast | 284 | 123.2 | 49.2 | 24.6 | 99.9 | 49.6 | 175.1 |
| ff | slow | 261 | 122.4 | 49.2 | 24.6 | 101.5 | 45.2 | 174.2 |

The margin at ff is 2.7%, short of the 5% we aimed at. Cp is larger than before (the wider, harder-driven pair), so the sampling term rose by 2 uV while the first stage fell by 32 uV.

## Remaining options

- A 0.15 um input pair gave 170.6 uV at ff with a 75 MHz crossover, because its gate capacitance is 60 fF lower, but its offset doubled (see the pair-length note).
- The second stage is now a quarter of the noise power at ff. Its largest parts are the PMOS loads (35 uV) and the nulling resistors (24 uV).
- Degenerating the sources or sinks is not possible as the cell stands. The PMOS side has 0.41 V below VDD at ss fast and the NMOS side has O1 = 0.53 V at ff fast, and both stacks are already within 0.1 V of saturation there.

## Testbench faults found and fixed earlier

- The testbench overwrote the .spiceinit that signoff leaves in the run folder, so the OSDI models were not loaded. It now keeps that file and only forces one thread.
- wrdata writes a complex vector as two columns of the same name, and the reader kept the imaginary one (zero). Every written vector is now real.
- INN was tied to the VCM source, so the Cf and Cd measurement also picked up the negative side's Cs. INN now has its own source.
- The VCMI decoupling capacitor in the MDAC read as summing-node capacitance (Cp of 660 fF). The capacitor runs now open the top-plate switches and drive the summing nodes directly.
- At 1 MHz the open-loop OTA in PH1 multiplies its input capacitance by Miller feedback (Cp read 435 fF in the fast range). Cp is taken at 30 MHz, where it is flat within 3% from 10 MHz up.
- The summing-node names are read from the ota instance inside mdac, whose inputs were swapped during the work.
- The rppd nulling resistors were checked to make noise in .noise (the testbench fails if either is silent).
