# Model parameters from the block runs

The model bench (`benches/model.py`) takes every parameter of the real-number stage from short block runs at its own corner, simulates the MDAC core's interstage gain beside them, and then runs the model. The transistor gain feeds no parameter.

| Parameter | Block run | Notes |
|---|---|---|
| a0 | the loop bench's circuit (MDAC held in PH2, loop broken at FBP and FBN), OTA gain at 100 Hz | |
| beta | loop gain over OTA gain at 1 MHz | below about 300 kHz the bench's 10 Mohm on the summing nodes pull it down |
| settle_ns | phase generator alone, from DACEN rising to 0.3 ns before PH2 falls, less 0.5 ns for the DAC switches | |
| tau_ns | MDAC held in PH2 with the loops closed, 40 mV step on the references, time between the last instants at which the error exceeds 30% and 3% of the step, over ln 10 | see below |
| cs_cf, cd_cf | MIM capacitors and wiring capacitance from each summing node to the plates of Cs, Cf and Cd in the netlist, each MIM geometry sized by an AC run of the kit's model at the corner | |
| offset_mv | the otacm bench's DC loop on the schematic OTA, without mismatch | the sign is turned, because the OTA's positive input is the N-side summing node |
| th0_mv to th7_mv | the thresholds bench's deck, each comparator on its own input, successive approximation in 1 mV bins | ss fast only |
| noise_uv | the noise bench's estimate (.noise plus kT/C) at the corner's own temperature | ss fast only |

The transistor gain comes from the ramp bench's core set-up, fed with a coarse ramp of 10 conversions through segments 0, 1 and 2 (3, 4 and 3 inputs) after four warm-up cycles. The segments span what the ramp bench's thresholds give them, 25 mV off the ideal ones in turn.

## Settling time constant

We first took tau from the loop crossover, 1/(2 pi fu). At tt fast that is 2.70 ns (58.9 MHz), which leaves exp(-18.56/2.70) = 0.10% of settling error in the model's gain, and at ss fast 2.67 ns with a 15.67 ns window, 0.28%. The core shows neither. At tt fast its gain, 3.99745, is within 0.003% of cs_cf times the static factor a0 beta/(1 + a0 beta), 3.99734.

A small closed-loop step shows why. The main part of the response settles with 1.27 ns at tt fast and 1.46 ns at ss fast, faster than 1/(2 pi fu), because the loop's second pole gives a well-damped pair of closed-loop poles. In the slow range at tt the response rings (4% overshoot) and its envelope falls with 5.67 ns. The time between the last crossings of 30% and 3% of error follows that envelope, where the first crossings would follow the steep part of each ring and give 2.0 ns. What is left at the end of the window is a slower tail that ends beyond the final value, not short of it:

| Corner, range | Window | Error left after the window | Tail |
|---|---|---|---|
| tt fast | 18.56 ns | +348 ppm | about 2.7 ns |
| ss fast | 15.67 ns | +1439 ppm | about 5 to 6 ns |
| ff fast | 19.96 ns | -155 ppm | |

(`signoff sim signoff/keivo.toml model --corner tt`, and ss and ff, extracted core; positive is beyond the final value.)

The model's factor 1 - exp(-settle/tau) can only lower the gain. We therefore take tau from the main part of the step, between 30% and 3% of error, and print the signed error after the window as `step_error_ppm` beside it. The model carries what the main pole does not as a tail (see the last section).

## First conversion of a segment

The ramp bench's record at ss fast shows the first sample of every segment 0.17 to 0.44 mV above the segment's line, and the others within 0.17 mV of it. It follows a residue from the far end of the previous segment, and the core keeps about 0.05% of the previous residue at ss (design note on residue memory). The model bench drops the first conversion of each segment from its fit. Taking the same points from the ramp bench's own records (CI run of this release) and dropping the first of each segment moves the gain from the full ramp's by -0.002 to +0.003% at every corner and range except ss fast, where it moves it by +0.043%. Keeping the first conversions moves it by about -0.05% there.

Four warm-up cycles and 3, 4 and 3 inputs give the same gain as six warm-up cycles and 4, 5 and 4 inputs to within 0.0002 at tt and ss in the fast range (3.99745 against 3.99750, 4.00498 against 4.00485, scratch runs of the bench's core deck), in half the time.

The memory itself stays in the transistor gain, as it does in the ramp bench's. On a ramp each conversion follows a residue lower by the same step, so 0.05% of memory raises the fitted slope by 0.05%.

## Capacitor ratios

The noise bench's PH1 AC run gives Cs = 1214.8 fF at tt, which includes coupling between the input nets and the summing nodes. That coupling carries no charge from PH1 to PH2, because the input does not move between the two phases, so Cs over Cf from it (4.0155) is too large for the gain. The netlist gives Cs over Cf = 4.0022 at tt: sixteen MIM squares and 13.6 fF of wiring against four squares and 3.2 fF on each side.

## Model gain at ss fast

### What failed

With the settling factor 1 - exp(-settle/tau) alone, the model's gain at ss fast was 3.99624 against the core's 4.00498, 0.218%, over the 0.2% of the specification (`signoff sim signoff/keivo.toml model --corner ss`, extracted core). Every other corner and range agreed within 0.12%.

| Corner | Fast range, model / core | Slow range, model / core |
|---|---|---|
| tt | 3.99734 / 3.99745 (0.003%) | 3.99904 / 3.99726 (0.045%) |
| ss | 3.99624 / 4.00498 (0.218%) | 3.99945 / 3.99472 (0.118%) |
| ff | 3.99399 / 3.99269 (0.033%) | 3.99782 / 3.99560 (0.056%) |

### Cause

The step run shows it. At the end of the ss fast window the core's residue stands 1439 ppm beyond its final value, in a slow tail of 5 to 6 ns, while the main pole alone would leave it 22 ppm short. A factor of the form 1 - exp(-t/tau) can only lower the gain, so no tau carries that tail. The core's memory of the previous residue adds about 0.05% on a ramp, which the model does not carry either.

### Fix

The settling factor is now 1 - exp(-settle/tau) + tail, where the tail is the step's signed error after the window plus the exp(-settle/tau) that the main pole leaves short (`tail_ppm`, positive beyond the final value). The step run and the model use the same window. The memory stays out of the model.

### Result

`signoff sim signoff/keivo.toml model --corner tt,ss,ff -j 3` (extracted core), model against core:

| Corner | Fast range: tail, model / core | Slow range: tail, model / core |
|---|---|---|
| tt | +349 ppm, 3.99873 / 3.99745 (0.032%) | +2 ppm, 3.99905 / 3.99726 (0.045%) |
| ss | +1461 ppm, 4.00208 / 4.00498 (0.072%) | +7 ppm, 3.99947 / 3.99472 (0.119%) |
| ff | +211 ppm, 3.99483 / 3.99269 (0.054%) | +71 ppm, 3.99811 / 3.99560 (0.063%) |

At ss fast the same run gave sndr_db 66.82 dB, gec_error_pct 0.051% and gec_benefit_db 21.12 dB. The ss fast run took 9.1 minutes with three runs sharing the machine, and the others 3.1 to 4.1 minutes. Its recorded window still started at sample 2^22; it now starts 64 samples later, after the first estimate has reached the rebuild (design review, M7).
