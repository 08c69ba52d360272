# Flash thresholds testbench

The testbench places eight comparators, each with its own differential input, on one ladder, with the bias cell fed 10 uA into IREF. All eight thresholds are found together by bisection. Every step sets the eight inputs with alterparam, resets the circuit and runs two clock cycles, and the decision is read from OUT 5 ns after the second LATCH. Eight steps over a 256 mV window around each ideal threshold leave a 1 mV bin, and its middle is the threshold with its own input. A threshold more than 127 mV off would end at the window's edge, far past the 25 mV of the row. One mismatch sample is kept for the whole search, because ngspice draws the same mismatch again after reset with the same seed.

With its own input at its own threshold, no comparator's bottom plates move when they leave the input for the taps in PH2, so the taps take almost no charge. In the stage all eight share one input, and at any input seven of them pull on their taps with bottom-plate steps of up to 437 mV a side. A second pass therefore searches every threshold again with one shared input. The own-input sources are opened (200 ohm to 1 Gohm) and every comparator is tied through 1 ohm to a single source of 25 ohm per side. Each transient runs nine cycles, the input stepping during PH2 to a new value each cycle, and comparator m is read in cycle m + 1 (cycle 0 repeats the first value). Three steps over the own-input threshold +-4 mV leave a 1 mV bin. A threshold that ends in an outer bin may lie outside the window, so the script stops there instead of printing a figure.

The search runs in one ngspice process through its shared library. The script stops with a non-zero exit when ngspice prints an error, when a transient ends early, or when an output lies between 30% and 70% of the supply.

## Stimulus

| Signal | Source |
|---|---|
| INP, INN, search | 0.55 V +- Vin/2, 200 ohm each, one source per comparator |
| INP, INN, shared-input pass | 0.55 V +- Vin/2, 25 ohm each, one source for all eight |
| GATEP, GATEN | pulse 0 to vdd + 0.55 V with PH1, 100 ohm, standing in for the bootstrap |
| PH1E, PH2, LATCH | pulses with 100 ps edges, 100 ohm |
| REFP, REFN | 0.80 V and 0.30 V, 5 ohm, 50 pF |
| VCMI | 0.25 V, 50 ohm, 20 pF |
| FAST | fast_range x vdd, 1k ohm |

The phases follow the stage timing of each range (PH1E falls 0.3 ns before PH1, LATCH 3 ns or 12 ns after PH2).

## Figures

| Figure | Meaning |
|---|---|
| thresholds.error_mv | Worst absolute error of the eight thresholds with the shared input against +-62.5, +-187.5, +-312.5 and +-437.5 mV |
| thresholds.error_own_mv | The same with each comparator on its own input |
| thresholds.kick_mv | Largest shift of a threshold from its own input to the shared input |
| thresholds.error_dN_mv | Signed error of threshold N with the shared input (D0 is -437.5 mV) |
| thresholds.seconds | Wall time of the search |

## Accuracy and run time

- The result depends on the maximum time step. At ff in the fast range without mismatch, a 1 ns step put all eight thresholds 1.25 to 2.25 mV away from zero, while 0.25 ns, 0.1 ns and 20 ps steps, and reltol 1e-4 at 1 ns, all gave errors within 1.25 mV of the ideal values and of each other. The bench keeps 1 ns for run time (61 s against 100 s at 0.25 ns for this case), so its figures carry about 2 mV of numerical uncertainty at ff in addition to the 0.25 mV of the final bin.
- Every SR latch starts with q low from an initial condition. From a plain operating point, and also with a nodeset, they sit at their metastable point and resolve during the first cycle, and runs stopped there with a time step too small (see the note on time-step failures near LATCH).
- A PWL source into 1 kohm puts a breakpoint every 50 ps from 0.1 ns before to 1.5 ns after each LATCH edge, so that no time step spans the regeneration of the latches.
- A run takes 210 to 260 s in the fast range and 260 to 350 s in the slow range with three runs and other work sharing the machine (signoff run of all 30 samples after the shared-input pass was added). The shared-input pass costs 36 clock cycles against the 20 of the search, about three times the run time before it. None of the 30 runs, 420 transients in all, stopped.

## Shared-input effect

The shift of each threshold from its own input to the shared input, worst over the eight thresholds, in the signoff run above:

| Corner | Fast range | Slow range |
|---|---|---|
| tt | 0.75 to 1.25 mV | 0.25 to 0.75 mV |
| ss | 2.25 to 2.75 mV | 0.25 to 0.75 mV |
| ff | 1.25 to 1.75 mV | 0.75 to 1.25 mV |

The shift is largest at ss in the fast range. The slow range, which leaves 12 ns from PH2 to LATCH against 3 ns, shows smaller shifts at every corner. A shift can move a threshold toward or away from its ideal value, so the worst error with the shared input is sometimes lower than with its own input.
- The ngspice shared library does not read the start-up file named by SPICE_USERINIT_DIR, so the script runs that file's lines itself (the OSDI models among them) before it loads the deck.

## Run time

The shared-input pass costs nine cycles a step and was about two thirds of a run. At tt fast one sample took 223 s with ten search steps and four shared steps (`signoff sim signoff/keivo.toml thresholds --corner tt --at fast_range=1`, sample 1, with other runs on the machine). We cut the search to eight steps over +-128 mV and the shared pass to three steps, so both end in 1 mV bins, which reads the row to +-0.5 mV against its 25 mV limit and takes 39 cycles a sample instead of 51. The same sample then took 163 s and gave 4.0 mV (shared input), 4.5 mV (own input) and a 0.5 mV kick, against 4.5, 4.25 and 0.75 mV at the finer bins, which agree within the bins.
