# Whole-stage run time

A whole-stage transient costs 12 ms a Newton iteration with about 740 PSP transistors, almost all of it in model evaluation, so run time follows the number of time points. Measured on two cycles from a cold start at tt fast:

| Options | Accepted points a cycle | Seconds a cycle |
|---|---|---|
| gear, reltol 1e-4, max step tclk/1000, PN driver under XSPICE | 1000 | 100 |
| trapezoidal, reltol 1e-3, max step tclk/50, XSPICE trtol forced to 1 | 410 | 28 |
| trapezoidal, reltol 1e-3, max step tclk/50, xtrtol=7 | 170 | 15 |
| gear, reltol 1e-3, max step tclk/50, no XSPICE | 260 | 23 |

XSPICE devices cut trtol to 1 unless xtrtol is set, which tripled the points. The stage bench sets xtrtol=7 because its PN driver edges need no finer steps than the analog edges around them. The configuration uses gear at reltol 1e-3, with which the first whole 64-sample tt run went through; both methods stop at LATCH as the ladder note describes. A 64-sample stage run takes about 24 minutes, four to five times the plan's estimate.
