# Whole-stage run time

A whole-stage transient costs 12 ms a Newton iteration with about 740 PSP transistors, almost all of it in model evaluation, so run time follows the number of time points. Measured on two cycles from a cold start at tt fast:

| Options | Accepted points a cycle | Seconds a cycle |
|---|---|---|
| gear, reltol 1e-4, max step tclk/1000, PN driver under XSPICE | 1000 | 100 |
| trapezoidal, reltol 1e-3, max step tclk/50, XSPICE trtol forced to 1 | 410 | 28 |
| trapezoidal, reltol 1e-3, max step tclk/50, xtrtol=7 | 170 | 15 |
| gear, reltol 1e-3, max step tclk/50, no XSPICE | 260 | 23 |

XSPICE devices cut trtol to 1 unless xtrtol is set, which tripled the points. The benches now hold no XSPICE device, since the dither bits come from an Icarus run made before the bench.

The benches run trap with reltol 5e-4 and KLU, with breakpoints around each LATCH edge (see the note on whole-stage transients stopping at LATCH). With breakpoints every 100 ps and the drawn core finger by finger, a fast cycle of the whole stage at tt had about 600 accepted points and cost about 26 s of CPU, and a slow cycle about 930 points and 32 s. Merging the core's parallel fingers took a third of the MOS instances out of the stage, and a 200 ps spacing took about a quarter of the time out of a slow cycle (design notes on the extracted core's fingers and on the LATCH time step).
