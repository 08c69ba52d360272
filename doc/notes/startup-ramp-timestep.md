# Start-up runs stopped during the supply ramp (open)

## What failed

Two start-up runs in the slow range stopped with "timestep too small, trouble with node vdd" while VDD was still ramping: the crossed corner of the slow process at 1.08 V and -40 C with bcs passives at 81 ns (`signoff sim signoff/crossed/keivo-crossed.toml startup --at fast_range=0`, extracted core), and a tt run with the schematic core at 70 ns (`signoff sim signoff/keivo.toml startup --corner tt --at fast_range=0 --schematic`). VDD was 0.70 to 0.85 V at the stop.

## Cause

The log of the crossed run shows "singular matrix: check node xdut.xph.xnov2.drive" on every retry before the stop, and every rppd of the flash and the phase generator past its vmax in the iterates. The node is the output of an inverter in the phase generator's non-overlap delay, which drives an rppd. While VDD is below the sum of the thresholds both devices of such an inverter are off, and at -40 C their channels keep no conductance that the matrix can use, so the Newton step at that node is undefined and the iterates run away.

## Runs

Scratch copies of the crossed run, cut at 400 ns, each with another supply resistance for an independent run:

| Setting | Supply resistance | Result |
|---|---|---|
| as in the bench | 1.000 ohm | stopped at 81 ns |
| as in the bench | 1.001 ohm | through |
| time point every 25 ps over the ramp | 1.000 ohm | through |
| time point every 25 ps over the ramp | 1.001 ohm | through |
| time point every 25 ps over the ramp | 1.002 ohm | stopped at 77 ns |
| rshunt = 1e12 | 1.000 ohm | through |
| rshunt = 1e12 and time points | 1.002 ohm | through |

Small steps alone do not cure it, which fits a singular matrix rather than an oversized step.

## Attempt

The start-up deck sets rshunt = 1e12, 1 Tohm from every node to ground. That is 1 pA at 1 V, far below any current that the start-up figures depend on. Only the two runs that had stopped were repeated with it, both cut at 400 ns, so the count is small. The CI runs of the start-up bench at every corner are the wider check.

## Not cured

`signoff sim signoff/keivo.toml startup --corner tt,ss,ff` with rshunt set (commit 66c3ba7, extracted core) stopped at tt in the slow range at 53 ns, in the supply ramp, and at ff in the slow range at 1.1 us, at a rising CLK edge outside the LATCH breakpoint window. ss in the slow range went through with 8.6 mV. So rshunt is not the cure, and the ramp stop is not yet explained beyond the singular-matrix warnings. The next step is to read the iterates of the tt slow stop with `set ngdebug` and count passes over ten independent runs for each candidate. The start-up rows stand in signoff/pending until then.
