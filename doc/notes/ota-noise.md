# OTA noise (open)

## Status

The noise testbench on the MDAC cell gives 175 to 196 uV at 105 C against the specification's 180 uV. The row is met at ss only, and missed by 2 to 4 uV at tt and by 14 to 16 uV at ff, where MIM is 10% low. The estimate is .noise on the MDAC held in PH2 plus sampled kT/C terms on the capacitors measured in the same netlist.

| Corner, 105 C | Range | Cp (fF) | Sampling (uV) | Cf reset (uV) | Dither (uV) | OTA first stage (uV) | OTA second stage (uV) | Total (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 239 | 114.6 | 46.8 | 23.4 | 121.6 | 47.4 | 181.4 |
| tt | slow | 216 | 113.9 | 46.7 | 23.4 | 127.1 | 43.1 | 183.6 |
| ss | fast | 245 | 108.9 | 44.7 | 22.3 | 117.9 | 47.1 | 174.6 |
| ss | slow | 223 | 108.3 | 44.6 | 22.3 | 123.7 | 42.3 | 176.9 |
| ff | fast | 237 | 121.5 | 49.2 | 24.6 | 131.7 | 48.2 | 193.5 |
| ff | slow | 214 | 120.7 | 49.2 | 24.6 | 136.8 | 44.1 | 195.6 |

## Causes

- The first stage is 118 to 137 uV against the 94 uV of the architecture's noise table. In the kit's PSP models the drain noise current of a PMOS is about 1.35 times 4kT gm (input pair) and 1.5 times (sources), where the table assumed a total excess factor of 2.1 for the whole stage. At ff, 105 C the kT/C terms and the second stage already take 142 uV, which leaves about 100 uV for the first stage at a total of 175 uV, and the input pair alone gives 88 uV.
- Per device group at ff fast, 105 C, input-referred: input pair 88 uV, PMOS sources 74 uV, BN sinks 56 uV, common-mode devices 28 uV, NMOS cascodes 10 uV, PMOS loads 35 uV, second-stage NMOS 25 uV, nulling resistors 22 uV.
- Cp measures 214 to 245 fF per summing node (OTA input pair, the top-plate switch and wiring), against 150 fF in the table, which raises the sampling term by about 3%.

## Next steps

- Source degeneration with rppd on the PMOS sources (and in the BP reference): about 0.1 V of drop would halve their noise current, which the source drains can afford at tt and ff but not easily at ss fast.
- A larger Cc with a proportionally larger gm1 cuts the first-stage term as 1/sqrt(Cc), at the cost of first-stage current. This changes the architecture's budget and must go through review.
- A smaller input pair (Cp) trades against gm1 per current.

## Testbench faults found and fixed

- The testbench overwrote the .spiceinit that signoff leaves in the run folder, so the OSDI models were not loaded. It now keeps that file and only forces one thread.
- wrdata writes a complex vector as two columns of the same name, and the reader kept the imaginary one (zero). Every written vector is now real.
- INN was tied to the VCM source, so the Cf and Cd measurement also picked up the negative side's Cs. INN now has its own source.
- The VCMI decoupling capacitor in the MDAC read as summing-node capacitance (Cp of 660 fF). The capacitor runs now open the top-plate switches and drive the summing nodes directly.
- At 1 MHz the open-loop OTA in PH1 multiplies its input capacitance by Miller feedback (Cp read 435 fF in the fast range). Cp is taken at 30 MHz, where it is flat within 3% from 10 MHz up.
- The summing-node names are read from the ota instance inside mdac, whose inputs were swapped during the work.
- The rppd nulling resistors were checked to make noise in .noise (the testbench fails if either is silent).
