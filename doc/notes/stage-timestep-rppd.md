# Whole-stage transients stop at LATCH (open)

## What failed

Whole-stage runs stop with "timestep too small, trouble with node refp" (or refn, and biasp in the thresholds bench), always a few hundred picoseconds after a rising LATCH edge, after 3 to 50 clean conversions. It happens with the trapezoidal and the gear method at reltol 1e-3, with KLU as with the default solver, and with the relaxed tolerances abstol=1e-11 vntol=5e-5 rshunt=1e11. A run that stops is exactly repeatable: the same deck stops at the same time.

## Cause, as far as found

The ramp bench at tt fast, run to 1.2 us with the reference source resistance changed by 1 to 4 milliohm to give independent runs, stopped in 7 of 7 runs with the rppd ladder, between 0.75 and 1.15 us. With the sixteen ladder segments as ideal 500 ohm resistors it ran through in 3 of 3. With the comparators' rppd preamp loads made ideal and the ladder left as rppd, it stopped in 3 of 3. So the rppd segments of the ladder take part in what the solver cannot get past, although a single run proves nothing, since a change of a milliohm anywhere moves the stop. The phase generator's strobe delay is also an rppd resistor charging a MIM capacitor, and the reproduced stop at 154.26 ns falls while that delay switches, just before LATCH rises; a test with only that resistor made ideal was not run.

At the start of PH2 the comparators kick their taps by 60 to 120 mV, and the end segment from REFN to T7N sees its voltage reverse to -31 mV every cycle. The solver stops on only some of the latch edges, so it behaves like a singular point of the rppd model that a Newton step hits by chance.

## Attempts

1. 55 fF of MIM decoupling on each tap (kept in the ladder): it moved the first stop of one run and did not remove the failures.
2. 220 fF on each tap (12 um squares), in three independent 1.2 us ramp runs: all three stopped, at 0.25, 0.95 and 0.95 us.
3. Simulator settings on the deterministic stop of one run: itl4=100, gmin, KLU and the relaxed tolerances left it where it was. reltol 1e-4 passed the points tried, at 2.5 times the run time, which the CI time cannot carry.

In the CI run of commit 06f42b1, 5 of 6 stage runs, 5 of 6 ramp runs, 3 of 6 start-up runs and 1 of 30 threshold runs stopped this way.

## Next

Keep the tap kick from reversing the ladder current (precharge the comparators' sampling plates towards their taps before PH2, or buffer the taps), and check it with ten independent 1.2 us runs before and after.
