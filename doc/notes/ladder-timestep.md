# Whole-stage transient stopped at LATCH

## What failed

The first whole-stage runs at tt stopped with "timestep too small, trouble with node refp" (stage bench, both ranges, and the start-up bench) or "refn" (ramp bench), always within a few hundred picoseconds after a rising LATCH edge, after 9 to 50 clean conversions. It happened with the trapezoidal and the gear method at reltol 1e-3.

## Cause

The same slow-range stage run, repeated to 1.9 us, passed with the sixteen ladder segments replaced by ideal 500 ohm resistors, and passed with reltol 1e-4. The rppd model of the segments does not converge when the comparators' kickback reaches the bare taps at the latch edge. A tighter reltol hides it at three times the run time.

## Mitigation, not a fix

Each tap is decoupled to VSS by a 55 fF cap_cmim (6 um square). The same run then passed at reltol 1e-3, but later runs with the decoupling still stop at the latch edge; the statistics and the attempts since are in the note on whole-stage runs stopping at LATCH. The capacitors' effect on the thresholds is in the thresholds bench, which runs the ladder as drawn here.
