# Whole-stage transients stopped at LATCH (fixed)

The stage and core benches run the trapezoidal method with reltol 5e-4 and KLU, a maximum step of tclk/50, and forced breakpoints every 200 ps around each LATCH and DACEN edge (100 ps until the spacing count below). The breakpoints come from benches/latch_breakpoints.spice, which every whole-stage and core transient includes. KLU is set in the decks themselves, because it breaks .noise, which shares the project's [spice] options.

## What failed

Whole-stage runs stopped with "Timestep too small" a few hundred picoseconds after a rising LATCH edge, after anything from 3 to 50 clean conversions. The message named refp, refn or fast, which is only the first free node of the matrix. A run could also go through with a wrong answer, since a bubble code and a 1.19 V residue were seen at tt in the slow range where a run with smaller steps converted the same sample right.

## Cause

The step history of a stopped run shows it. In the slow range at tt (the 20-cycle deck of the counts below, REFP source resistance 5 ohm), the steps grew from 0.24 ns to 1.66 ns over the 8 ns of the strobe delay's RC ramp, 4 to 12.3 ns after the falling CLK edge. The last accepted point was 12.35 ns after that edge, and the next attempt spanned the LATCH edge and the regeneration of all eight latches. The PSP103 and r3_cmc models under OSDI have no voltage limiting, and the iterates read with ngdebug on earlier stops ran to kilovolts within that one oversized step until a model returned NaN, from which ngspice retried (Toolchain notes for keivo, ngspice). Here the step was cut to 5e-21 s. The eight stopped runs below all stopped 11.8 to 13.1 ns after a falling CLK edge, at the LATCH edge of tt slow. Runs with the ladder made of ideal resistors stopped the same way, so the rppd is not the cause.

## Fix

A bench source that drives nothing, a PWL into 1 kohm, puts a corner every 100 ps into a window after each falling CLK edge. ngspice must land on every corner and restarts its step small after each one, so no step spans a latch decision. The window holds LATCH and DACEN at every corner and in both ranges. We measured the edges on the phase generator with the DAC drivers and the clock inverters of the eight StrongARM latches as its load (trap, reltol 5e-4, 50 ps maximum step), in ns after the falling CLK edge:

| Corner | Range | PH2 | LATCH | DACEN |
|---|---|---|---|---|
| ff | fast | 1.08 | 3.49 | 4.65 |
| tt | fast | 1.48 | 4.55 | 6.10 |
| ss | fast | 2.31 | 6.75 | 9.13 |
| ff | slow | 1.09 | 10.86 | 12.55 |
| tt | slow | 1.48 | 13.65 | 15.94 |
| ss | slow | 2.31 | 18.86 | 22.45 |

In the whole-stage runs at tt the codes crossed VDD/2 4.90 to 5.22 ns after the falling CLK edge with DACEN at 6.06 ns in the fast range, and 13.82 to 14.39 ns with DACEN at 15.70 to 15.93 ns in the slow range. The window runs from 2.5 to 11 ns in the fast range and from 9 to 24 ns in the slow range, so it opens at least 1 ns before LATCH at ff and closes at least 1.5 ns after DACEN at ss. The source of the other range is delayed past any run.

## Accuracy

Each range was run for ten cycles at tt with a tight-tolerance reference (trap, reltol 1e-5, KLU, maximum step 25 ps fast and 50 ps slow) and with the candidate settings, all with the breakpoints. The table compares conversions 4 to 9, after the two overrange cycles. Both settings give the same codes as the reference in every conversion, the overrange ones included.

| Range | Settings | Codes | Largest residue error | CPU for ten cycles |
|---|---|---|---|---|
| fast | reference | | | 1081 s |
| fast | trap, reltol 5e-4, KLU | equal | 36 uV | 186 s |
| fast | gear, reltol 1e-3 | equal | 226 uV | 222 s |
| slow | reference | | | 1598 s |
| slow | trap, reltol 5e-4, KLU | equal | 19 uV | 542 to 677 s for 20 cycles |
| slow | gear, reltol 1e-3 | equal | 63 uV | 312 s |

The trapezoidal setting leaves less than a tenth of the 0.5 mV linearity limit and costs less than gear. In the second overrange cycle the OTA sits at a rail with a residue of 1.15 V, where all settings differ from the reference by 2 to 5 mV. That sample is in the warm-up and far outside the backend range.

## Stop counts

Slow range, 20 cycles, tt, trap with reltol 5e-4 and KLU, maximum step 4 ns. Each run changed the REFP source resistance by 1 milliohm, from 5.000 to 5.009 ohm, so that the runs are independent. A stopped run counts as a failure.

| Step control | Runs | Stopped | Where | CPU a run |
|---|---|---|---|---|
| 4 ns maximum step only | 10 | 8 | 11.8 to 13.1 ns after a falling CLK edge | 94 to 376 s to the stop, 331 and 361 s through |
| and breakpoints every 100 ps, 9 to 24 ns after each falling CLK edge | 10 | 0 | | 542 to 677 s |

The two runs of the first set that went through gave the same codes as the runs with breakpoints at the same resistance in all 20 conversions, with residues within 3 uV of theirs after the overrange cycles. The ten runs with breakpoints agree with each other on every code, and on every residue after the overrange cycles within 24 uV. The breakpoints raise the accepted points of a slow cycle from about 290 to 930 and the CPU time about twofold; in the fast range a ten-cycle run took 186 s with them.

## Runs with these settings

| Bench | Corner, range | Result | Wall time |
|---|---|---|---|
| stage, 70.5 cycles | tt fast | went through, codes of the first ten cycles equal to the reference | 25.7 min |
| stage, 70.5 cycles | tt slow | went through, codes of the first ten cycles equal to the reference | 35.9 min |
| stage, 70.5 cycles | ss fast | went through | 22.9 min |
| stage, 70.5 cycles | ff fast | went through | 22.2 min |
| core ramp, 134.5 cycles | tt fast | went through | 29.8 min |
| core ramp, 70.5 cycles | tt slow | went through | 19.3 min |

Each was a `signoff sim signoff/keivo.toml BENCH --corner tt --at fast_range=N` run on the schematic, four runs sharing eight busy cores. The first ten cycles of the stage runs are the same runs as the ten-cycle candidates of the accuracy table, with the same residues.

## Options that take effect

signoff puts the project's [spice] options (gear, reltol 1e-3) into an .option line ahead of the deck, and the deck's own .option line comes later. The later line wins: the option listing that the stage and ramp decks print after the run shows the trapezoidal method, reltol 5e-4 and KLU, and the log reports KLU as the solver. The other benches keep the project's options.

## Breakpoint spacing

After each breakpoint ngspice restarts with a step of a tenth of the spacing and doubles it, so a 100 ps spacing put about 4.8 accepted points in every 100 ps of the window. In a 12-cycle stage run at tt fast, 406 of the 608 points of a cycle lay in the 8.5 ns window. We doubled the spacing to 200 ps over the same windows (2.6 to 11 ns fast, 9 to 24 ns slow) and counted the slow range at tt again, on the drawn core with its fingers merged (design note on the extracted core's fingers). Each run is 20 cycles with the REFP source resistance stepped by 1 milliohm.

| Spacing | Runs | Stopped | Codes against the 100 ps run | Largest residue difference after the overrange cycles | Wall time a run |
|---|---|---|---|---|---|
| 100 ps | 1 | 0 | | | 614 s |
| 200 ps | 10 | 0 | equal in all 20 conversions of every run | 3.1 to 4.9 uV | 428 to 498 s |

The fast range at tt, five runs of 20 cycles the same way:

| Spacing | Runs | Stopped | Codes against the 100 ps run | Largest residue difference after the overrange cycles | Wall time a run |
|---|---|---|---|---|---|
| 100 ps | 1 | 0 | | | 422 s |
| 200 ps | 5 | 0 | equal in all 20 conversions of every run | 0.8 to 1.2 uV | 367 to 405 s |

The wall times are with six to eight other runs on the machine. The residue differences include the step of the REFP resistance itself, and they are a hundredth of the 0.5 mV linearity limit.
