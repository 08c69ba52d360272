# Start-up runs stopped in the supply ramp and at a clock edge (fixed)

The start-up bench ramps VDD and the references from zero in 100 ns and runs the stage for 2 us after that, trapezoidal with reltol 5e-4 and KLU. Its deck now forces time points every 300 ps from 10 to 120 ns and every 100 ps around each rising CLK edge, and no longer sets rshunt.

## What failed

Runs in the slow range stopped with "timestep too small, trouble with node vdd":

- tt at 53 to 55 ns, in the supply ramp with VDD near 0.64 V, extracted core.
- ff at 1.1 us, at the rising CLK edge that ends the fifth conversion, extracted core.
- the crossed corner of the slow process at 1.08 V and -40 C with bcs passives at 81 ns, in the ramp, before rshunt was set, and a tt run with the schematic core at 70 ns.

The node in the message says nothing. It is the first node of the matrix that a NaN reaches.

## Reading the iterates

The step history comes from the accepted points of a run that saves every node. The iterates come from a probe compiled with OpenVAF: a Verilog-A module with one terminal and no contribution, which prints $abstime and its node voltage through $debug each time the model is evaluated, so once for every Newton iteration. One probe sat on each of the 711 circuit nodes and printed only after a set time. It adds nothing to the matrix, and the probed runs stopped at the same time to the last digit as the plain ones.

## Cause in the ramp

The comparators' SR latches hold their state while outa and outb are both low, and that is how they power up: balanced, both sides following VDD at mid-rail. Once VDD passes the devices' thresholds the pair regenerates. At tt in the slow range (1.000 ohm supply resistance) q - qb of every comparator was 2 mV at 22 ns, 31 mV at 51.3 ns, 47 mV at 52.5 ns and 68 mV at the last accepted point, 53.37 ns with VDD at 0.640 V. It grew by about 1.5 times per nanosecond. The step controller had grown the step to 0.9 to 1.2 ns on this slow divergence and then tried 1.51 ns.

In that step the first iterate put the strobe delay's drive node (xlb.drive), mid-transition at 0.66 V, at 2.44 V. The second sent the SR latches the wrong way: q - qb went from +0.16 V to -2.5 V in comparator 0, -290 V in comparator 3 and -400 V in comparator 7. Over a step much longer than the regeneration time the trapezoidal matrix of a regenerating pair is close to singular, and past it the solution changes sign, which is what these iterates show. PSP103 under OSDI has no voltage limiting, so the next iterates ran to 1e3, 3e4, 7e5 and 1.5e83 V, and then 661 of the 711 nodes were NaN. Every retry with a step cut by eight started from that NaN (all 1303 later iterates were NaN), so the run could not recover and stopped at 5e-21 s. No singular-matrix warning appeared in this run.

The crossed corner shows the same regeneration in a run that went through. At ss, 1.08 V, -40 C with bcs passives, q - qb was +20 mV at 77.3 ns and -0.81 V in comparator 7 after one step of 1.71 ns, the opposite sign. The latches at ff resolved from 28 to 32 ns, and the non-overlap latch of the phase generator from 22 to 28 ns, with one step of 1.29 ns taking q - qb from 18 to 253 mV.

## Cause at the clock edge

At ff the last accepted point was 1100.000 ns, the start of the rising CLK edge, after steps of 4 ns. The next attempt went to 1100.400 ns, past the end of the 100 ps edge. In it the clock buffer node went to 4.3 V, the phase generator's clk_b to 4.5 V, ph1_late to 21 V, q1b to 372 V and later nodes to 3e6 and 3e68 V, and then NaN as in the ramp.

The end of the edge at 1100.1 ns was missing from the breakpoints, so the first step after the start of the edge was a tenth of the previous step, 400 ps. A deck with only the start-up bench's clock source and one resistor shows the miss. In the slow range it steps from 1100.0 to 1100.4 ns at 1.08, 1.2 and 1.32 V alike and lands on every other edge up to 2.1 us, so the 400 ps step is not an ff matter; at ff the switching inside it is too much for Newton. Over 14.1 us, the length of the slow stage bench, the same source misses the end of 13 of 70 rising edges. In the fast range it misses none up to 6.7 us. ngspice's pulse source finds its place in the period from a floor of time over period and asks for its next corner from there, and rounding at that floor is the likely reason for the miss.

## Fix

Two sources that drive nothing, each into 1 kohm, put corners where the steps must stay short:

- a pulse with corners every 300 ps from 10 to 120 ns, over the window in which the latches leave the balanced state at every corner we ran (22 ns at ff to 88 ns at ss, 1.08 V, -40 C);
- a PWL repeated every clock period with corners every 100 ps from 0.5 ns before to 0.5 ns after each rising CLK edge.

After each corner ngspice restarts with a tenth of the step. No step from 10 to 120 ns was longer than 160 ps in the whole-bench runs at tt and ss in the slow range, well below the regeneration time, and no step over a rising CLK edge was longer than 52 ps. A corner that rounding drops costs one short step instead of a 400 ps one, since the corners are close together. The deck no longer sets rshunt: the tt ramp stop at 1.000 ohm came at the same time to the picosecond with and without it, and no run after the fix has it.

## Runs

Scratch copies of the decks as signoff writes them (`signoff sim signoff/keivo.toml startup --corner tt --at fast_range=0`, the same with `--corner ff`, and `signoff sim signoff/crossed/keivo-crossed.toml startup --corner ss_lowvdd_cold_bcs --at fast_range=0`, extracted MDAC core), each with the supply resistance stepped by 1 milliohm for an independent run, three runs at a time. A stopped run counts as a failure. Wall time is to the cut or to the stop.

| Corner, range | Deck | Cut | Runs | Stopped | Wall time a run |
|---|---|---|---|---|---|
| tt slow | as it was, rshunt set | 200 ns | 10 | 3, at 53.37, 55.49 and 53.37 ns | 43 to 54 s through |
| tt slow | ramp corners every 300 ps from 30 to 120 ns, no rshunt | 200 ns | 10 | 0 | 70 to 84 s |
| tt slow | this fix | 200 ns | 10 | 0 | 72 to 103 s |
| ff slow | as it was, rshunt set | 1.15 us | 5 | 5, all at 1.1 us | 247 to 289 s to the stop |
| ff slow | this fix | 1.15 us | 5 | 0 | 263 to 296 s |
| ss, 1.08 V, -40 C, bcs, slow | as it was, rshunt set | 200 ns | 5 | 0 | 40 to 48 s |
| ss, 1.08 V, -40 C, bcs, slow | this fix | 200 ns | 5 | 0 | 75 to 83 s |

The fix raises the accepted points to 200 ns from about 890 to 2250 at tt in the slow range, which costs about 35 s a run. In the fast range it costs nothing we could measure: tt to 500 ns took 361 s with 7348 points and 382 s with 5792 points without the two sources, one run each. Corners every 100 ps over 30 to 120 ns went through as well (tt slow, 1.000 ohm) but took 164 s to 200 ns with 4725 points.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | rshunt = 1e12, 1 Tohm from every node to ground | the crossed runs that had stopped went through, but tt slow still stopped in 3 of 10 runs, at the same time as without it |
| 2 | corners every 300 ps from 30 to 120 ns | tt slow through in 10 of 10 runs; the window closes long before the ff stop at 1.1 us and opens after the non-overlap latch at ff starts to resolve at 22 ns |
| 3 | corners every 300 ps from 10 to 120 ns and every 100 ps around each rising CLK edge, no rshunt | through in all 20 counted runs above |

Before attempt 1, time points every 25 ps over the ramp had let one of three crossed runs stop at 77 ns. We did not find how those time points were made, and we did not repeat that run.

## Whole bench

`signoff sim signoff/keivo.toml startup --corner tt,ss,ff --out build/sim/su_all -j 3` and `signoff sim signoff/crossed/keivo-crossed.toml startup --out build/sim/su_crossed -j 3`, extracted MDAC core and the other cells from their schematics, three runs at a time on a shared machine. Every run went through. The start-up row allows 20 mV on each figure.

| Corner | Range | cm_error_mv | diff_error_mv | Wall time |
|---|---|---|---|---|
| tt | fast | 27.13 | 0.132 | 21.4 min |
| tt | slow | 20.48 | 0.063 | 8.1 min |
| ss | fast | 4.27 | 0.047 | 21.8 min |
| ss | slow | 8.52 | 0.016 | 8.3 min |
| ff | fast | 9.35 | 0.115 | 24.1 min |
| ff | slow | 24.27 | 0.107 | 9.4 min |
| ff, 1.08 V, 105 C | fast | 4.48 | 0.089 | 26.8 min |
| ff, 1.08 V, 105 C | slow | 16.00 | 0.073 | 7.8 min |
| ss, 1.08 V, -40 C, bcs | fast | 7.44 | 0.084 | 28.3 min |
| ss, 1.08 V, -40 C, bcs | slow | 10.63 | 0.024 | 11.5 min |
| ff, 1.32 V, 105 C, wcs | fast | 6.52 | 0.111 | 27.3 min |
| ff, 1.32 V, 105 C, wcs | slow | 21.09 | 0.052 | 10.5 min |

The figures that the old deck also produced moved little: tt fast 27.1, ss fast 4.4, ff fast 9.3 and ss slow 8.6 mV before, and 21.1 mV at ff, 1.32 V, 105 C with wcs passives in the slow range. The common-mode misses at tt fast, tt slow, ff slow and ff, 1.32 V, 105 C, slow belong to the output common mode, not to this note. The differential error stays below 0.14 mV everywhere.
