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

## The ss fast stop of sample 3

The stop of the signoff run at ss, fast range, sample 3 repeated with the 1 um top-plate reset of that run (`signoff sim signoff/keivo.toml thresholds --corner ss --at fast_range=1 --samples 5`), at 26.38 ns in the fourth step of the search, naming vcmi. Its transient alone in batch mode stops at the same time in 8 s. We ran it again with `set ngdebug` and every node saved, and read the last accepted points:

- The operating point, solved by gmin stepping, left every SR latch at its metastable point (q and qb between 0.54 and 0.55 V at 1.08 V) in spite of the nodeset. A nodeset only starts the Newton iteration, and gmin stepping then lands on the symmetric solution.
- The SR latches resolve during PH2 of the first cycle. The time step grew from 14 ps to 28, 57 and 96 ps while q of comparator 5 went from 0.68 to 0.92 V in one step, and every attempt after that failed down to 1.25e-21 s.
- ngdebug added the non-convergence warnings of the operating point (refp NaN during gmin stepping) and the initial solution, but printed no iterates for the failed transient steps.

We replaced the nodeset by an initial condition on q and qb, which holds the latches in their state while the operating point is solved. The same transient then stopped at 28.46 ns, 0.46 ns after LATCH. There the step had grown from 14 ps to 22, 32, 44, 89 and 103 ps while the StrongARM outputs of comparators 2, 3 and 4 regenerated (outa of comparator 2 rose from 0.14 to 0.38 V in the last accepted step), and the next attempt failed at every size. This is the runaway that the toolchain notes describe for the whole stage: the step grows into the regeneration, and the OSDI models, which have no voltage limiting, run to NaN within one oversized step.

## Fix in the threshold testbench

- The SR latches start from an initial condition (q low, qb high) instead of a nodeset.
- A PWL source into 1 kohm that drives nothing puts a breakpoint every 50 ps from 0.1 ns before to 1.5 ns after every LATCH edge, so that no step can span the regeneration.

Counts over independent runs, each made independent by stepping the REFP source resistance by 1 milliohm, of the failing transient (sample 3 header, the fourth step's inputs), 83 ns each:

| Start-up state | Step control | Runs | Stopped |
|---|---|---|---|
| nodeset | 1 ns maximum step | 10 | 1 (at 26.38 ns, SR latch) |
| initial condition | 1 ns maximum step | 50 | 1 (at 28.46 ns, after LATCH) |
| initial condition | 100 ps breakpoints from LATCH - 0.2 ns to + 3 ns | 10 | 0 |
| initial condition | 50 ps breakpoints from LATCH - 0.2 ns to + 3 ns | 10 | 0 |
| initial condition | 50 ps breakpoints from LATCH - 0.1 ns to + 2 ns | 24 | 0 |
| initial condition, inputs at the ideal thresholds plus -6.75 to +7.5 mV | 1 ns maximum step | 20 | 0 |

A stop is rare (about one transient in three hundred in a full signoff run), so these counts cannot show a lower rate by themselves. What they show is that both stopped cases pass with the fix, and that none of the runs with breakpoints stopped. The full signoff run after the change is the larger count: 30 samples, 420 transients, none stopped (`signoff sim signoff/keivo.toml thresholds --corner tt,ss,ff --samples 5`), where the run before the change stopped once in 30. The breakpoints cost about a third more run time.

## Open

The whole-stage stops at the strobe edge are not explained by the comparator, and the stage benches are not part of this change.
