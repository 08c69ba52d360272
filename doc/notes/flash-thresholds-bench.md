# Flash thresholds testbench

The testbench places eight comparators, each with its own differential input, on one ladder, with the bias cell fed 10 uA into IREF. All eight thresholds are found together by bisection. Every step sets the eight inputs with alterparam, resets the circuit and runs two clock cycles, and the decision is read from OUT 5 ns after the second LATCH. Ten steps over a 512 mV window around each ideal threshold leave a 0.5 mV bin, and its middle is the measured threshold. One mismatch sample is kept for the whole search, because ngspice draws the same mismatch again after reset with the same seed.

The search runs in one ngspice process through its shared library. The script stops with a non-zero exit when ngspice prints an error, when a transient ends early, or when an output lies between 30% and 70% of the supply.

## Stimulus

| Signal | Source |
|---|---|
| INP, INN | 0.55 V +- Vin/2, 200 ohm each |
| GATEP, GATEN | pulse 0 to vdd + 0.55 V with PH1, 100 ohm, standing in for the bootstrap |
| PH1E, PH2, LATCH | pulses with 100 ps edges, 100 ohm |
| REFP, REFN | 0.80 V and 0.30 V, 5 ohm, 50 pF |
| VCMI | 0.25 V, 50 ohm, 20 pF |
| FAST | fast_range x vdd, 1k ohm |

The phases follow the stage timing of each range (PH1E falls 0.3 ns before PH1, LATCH 3 ns or 12 ns after PH2).

## Figures

| Figure | Meaning |
|---|---|
| thresholds.error_mv | Worst absolute error of the eight thresholds against +-62.5, +-187.5, +-312.5 and +-437.5 mV |
| thresholds.error_dN_mv | Signed error of threshold N (D0 is -437.5 mV) |
| thresholds.seconds | Wall time of the search |

## Accuracy and run time

- The result depends on the maximum time step. At ff in the fast range without mismatch, a 1 ns step put all eight thresholds 1.25 to 2.25 mV away from zero, while 0.25 ns, 0.1 ns and 20 ps steps, and reltol 1e-4 at 1 ns, all gave errors within 1.25 mV of the ideal values and of each other. The bench keeps 1 ns for run time (61 s against 100 s at 0.25 ns for this case), so its figures carry about 2 mV of numerical uncertainty at ff in addition to the 0.25 mV of the final bin.
- Every SR latch is started with q low by a nodeset. From a plain operating point they sit at their metastable point and resolve during the first cycle, and two runs stopped there with a time step too small (see the note on time-step failures near LATCH).
- A run takes about 60 s in the fast range and 100 s in the slow range at tt with two runs sharing the machine.
- The ngspice shared library does not read the start-up file named by SPICE_USERINIT_DIR, so the script runs that file's lines itself (the OSDI models among them) before it loads the deck.
