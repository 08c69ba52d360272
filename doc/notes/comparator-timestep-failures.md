# Time-step failures near LATCH

Runs of the threshold testbench and of the whole-stage testbenches sometimes stop with "Timestep too small". The time step then falls to 1.25e-21 s, and the node named is a reference or bias node with large decoupling (refp, refn, biasp), never a latch node.

## Cases

| Run | Options | Time | Node named |
|---|---|---|---|
| Thresholds, signoff, ss, fast range, sample 5, first comparator | from the configuration | 78.55 ns (second LATCH at 78 ns) | refp |
| Thresholds, scratch, ff, fast range, seed 4, mismatch on the latch input pair only, first comparator | method=gear reltol=1e-3 | 28.19 ns (first LATCH at 28 ns) | biasp |
| Thresholds, signoff, ff, slow range, sample 2, current comparator | from the configuration | 98.79 ns (PH1E falls at 98.7 ns) | refp |
| Thresholds, signoff, ss, fast range, sample 3, current comparator, with the start-up nodeset | from the configuration | 26.38 ns (PH2 at 25 ns, LATCH at 28 ns) | vcmi |
| Whole stage, tt, fast range, ramp input | method=gear reltol=1e-3 | 154.26 ns, while the phase generator switches its strobe, before LATCH rises | refp |

Each case repeats exactly when its deck is rerun alone in batch mode.

## What we found

- No node is outside the rails in the nanosecond before either threshold-testbench stop, so kickback does not drive a switch or an rppd terminal out of range.
- In the whole-stage case, raising the Newton iteration limit per time point from 10 to 40 (itl4) changes nothing. The solver fails at every step size, which points to a discontinuity or a non-finite value in some device evaluation, not to a fast edge that needs small steps.
- In the two threshold-testbench stops of the first cycle, the SR latches of the comparators start from the operating point at their metastable point (q = qb = 0.66 V at ff). In the slow-range case two of them were still resolving when the run stopped. In the fast-range case they had resolved before LATCH, and q was falling when the run stopped.
- Whether one run passes is chaotic. In the whole-stage case at tt, 0.1 fF more wire capacitance on the comparator OUT, 1 fF more on BIASP, or an ideal resistor in place of the rppd of the ladder, of the preamp loads, or of the strobe delay in the phase generator, each let the run pass 160 ns. In the fast-range threshold case, 2 fF more on BIASP let it pass, and 0.2 fF more on the preamp tail moved the stop to refp. A single passing run after a change is therefore no evidence. The earlier conclusion that the ladder's rppd caused the whole-stage stops came from one such run, and the 55 fF tap decoupling that followed from it did not remove them.
- The rppd conductance is smooth through zero bias (DC sweep of a 10k unit over +-2 mV).
- A 2 us flash transient of the first comparator (eight comparators on the ladder, one new random input a cycle for all eight, 40 cycles, fast range) passed with mismatch seeds 1 to 4 at ff and seed 5 at tt and at ss.

## Fix in the threshold testbench

The testbench now sets the start-up state of every SR latch (q low, qb high) with a nodeset, so that the first cycle does not start from a metastable latch. Both threshold cases of the first cycle then pass. The full signoff run after this change (thirty runs of ten transients) still stopped once, at ss in the fast range, sample 3, between PH2 and LATCH of the first cycle, so the nodeset is not the fix.

## Open

The device or model behind the stops is not found, and the whole-stage stops at the strobe edge are not explained by the comparator. A tighter reltol hides them at about three times the run time, and the testbench does not retry.
