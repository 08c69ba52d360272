# Whole-stage transient stopped at LATCH, first reading

## What failed

The first whole-stage runs at tt stopped with "timestep too small, trouble with node refp" (stage bench, both ranges, and the start-up bench) or "refn" (ramp bench), always within a few hundred picoseconds after a rising LATCH edge, after 9 to 50 clean conversions. It happened with the trapezoidal and the gear method at reltol 1e-3.

## First reading, since shown wrong

The same slow-range stage run, repeated to 1.9 us, passed with the sixteen ladder segments replaced by ideal 500 ohm resistors and passed with reltol 1e-4, so we took the rppd model of the segments for the cause. That was one run each way, and a change of a milliohm anywhere moves the stop. Later counts over independent runs showed stops with ideal ladder resistors too. The cause is a Newton runaway in an oversized step across LATCH, and the cure is in the note on the LATCH time step.

## What stays

Each tap is decoupled to VSS by a 55 fF cap_cmim (6 um square). It did not stop the failures, but it halves the tap kick that the comparators put on the ladder, so it stays. Its effect on the thresholds is in the thresholds bench, which runs the ladder as drawn here.
