# CI wall time

CI builds everything, runs the tests and then `signoff run` on both configurations, with signoff/keivo.toml on every core and signoff/mdac.toml on one more. The corners need it to finish within 60 minutes on 8 cores, and the specification aims at 30.

## What failed

The first CI run of the drawn core took 108 minutes on 8 cores. After the three cuts below, the landing CI of the previous release took 97 minutes (5823 s). This release adds the model bench (six runs), the GEC bench, the reset test, the flow and two faults, and its clean-clone CI took 85 minutes, 5101 s (`.ci/run` on a clean clone of commit 10ac6a0, nothing else on the machine). Its rows took 71.5 minutes and the faults 12.8 minutes after them.

## Cause

Run time follows PSP instances times time points, and the transistor-level benches are most of CI. From the run folders of that CI run (wall time of each run with all cores busy):

| Bench | Runs | Minutes a run | CPU minutes | Started at (minutes into the signoff run) |
|---|---|---|---|---|
| stage | 6 | 24.4 to 24.6 fast, 30.9 to 31.5 slow | 167 | 0 |
| ramp | 6 | 27.7 to 28.6 fast, 18.5 to 20.4 slow | 142 | 0 to 24.6 |
| thresholds | 30 | 3.0 to 4.8 | 119 | 30 to 51 |
| startup | 6 | 13.4 to 14.5 fast, 4.8 to 5.3 slow | 56 | 52.5 to 55.5 |
| model | 6 | 3.3 to 4.6, 15.8 at ss fast | 37 | 52.3 to 60.7 |
| flow | 1 | 8.8 | 9 (two threads) | 62.7 |
| gec, reset | 1 each | 1.5, under 0.1 | 2 | 62.5 |
| loop, noise, otacm | 6, 6, 30 | under 0.5 | 4 | 28 to 64 |
| faults (three, after the rows) | | 12.8 in all | about 15 | 71.5 |

The sum is about 550 CPU minutes, 69 minutes on 8 cores even if the runs packed without a gap, and the longest single run takes 31.5 minutes. The faults run after the rows, and the model fault reruns the model bench at ss fast (about 13 minutes) while the other cores are idle. The plan's table counted 300 to 430 CPU minutes; the whole-stage cycle costs about twice the plan's 12 to 18 s, because the forced LATCH time points and the drawn core's device capacitance add time points.

The release that widened the Cf reset switches adds signoff/keivo_hot.toml, one core ramp at ss, 1.08 V, 105 C, on a core of its own beside the two other configurations. Its clean-clone CI took 87 minutes, 5246 s (`.ci/run` on a clean clone of commit 566f8ee): 69.9 minutes of rows of signoff/keivo.toml and 17.1 minutes of its faults, with the ss_hot ramp taking 30.1 minutes from the start. The stage runs took 26.4 to 27.0 minutes fast and 33.4 to 34.6 slow, the ramp runs 26.4 to 31.1 fast and 17.7 to 22.8 slow, and the model fault reran the model bench at ss fast after the rows.

## Attempts

1. Merged fingers (design note on the extracted core's fingers). The benches simulate the drawn core with its parallel fingers merged into m-fold instances, a third fewer MOS instances in the stage and the same circuit. Transient load time of a 12-cycle stage run fell from 273.6 to 236.6 s.
2. LATCH time points every 200 ps instead of 100 ps (design note on whole-stage transients stopped at LATCH). A 20-cycle slow run at tt went from 614 s to 428 to 498 s, with the same codes and residues within 5 uV.
3. Thresholds in 1 mV bins (design note on the thresholds bench). 39 cycles a sample instead of 51, 223 s to 163 s for one sample at tt fast.
4. Long runs first. The configuration now lists the stage, ramp, start-up and model benches ahead of the thresholds, loop and noise benches. This did not take effect: signoff starts the runs in the order of the specification's rows, and in the CI run above the loop and thresholds runs started at 28 to 31 minutes, ahead of the start-up and model runs, which then ran at the end.

Attempts 1 to 3 took the landing CI from 108 to 97 minutes. The 85 minutes of this release, with its new benches, were measured on a machine that ran nothing else, so the two figures do not compare like for like. Neither is under 60.

## Where the next cut lies

A run under 60 minutes needs roughly a third of the CPU time out of the whole-stage, core-ramp and thresholds runs. None of the following is done, and each changes a bench that a binding row reads, so each needs its own accuracy comparison against a tight-tolerance reference and a review of the plan:

- A LATCH window per corner. The window covers LATCH and DACEN at every corner (2.6 to 11 ns fast, 9 to 24 ns slow), and about half of it is idle at any one corner. The deck does not know its process corner.
- A breakpoint spacing of 400 ps. Each breakpoint restarts the step at a tenth of the spacing, so the window costs about four points per breakpoint whatever its spacing. The 200 ps spacing is the widest counted free of stops.
- A thresholds search that steps the inputs inside one transient instead of a reset and a new operating point for every step, as the shared-input pass already does.
- Fewer samples or warm-up cycles in the stage and ramp runs, which the specification's 128-sample ramp and the SNDR fit bound.
