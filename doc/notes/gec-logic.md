# GEC logic

rtl/gec.sv drives DITHER from the PN generator of rtl/dither_lfsr.sv and keeps the dither bit and DITHER_EN of each sample in a three-clock history, the latency from a bit leaving to its backend code arriving. Each code is multiplied by the sign of its own dither bit and summed over a window of 2^22 samples. The residue carries -G r Vref/16, so the sum is -32 G codes a sample, and the gain estimate is the negated sum shifted right by 22 + 5 - 16 bits, rounded to 16 fraction bits. The window length is a power of two, so the estimate itself needs no divider.

The rebuild needs 1/G. A restoring divider forms 2^36 / G, one quotient bit a clock over 36 clocks, once a window. The old gain and reciprocal serve until both are replaced at the same edge, so every rebuilt sample uses one consistent estimate. The rebuilt sample is k Vref/4 + r Vref/16 + b/G in units of Vref/32768, with r = 0 for a sample taken with the dither off. No path holds more than a 10 by 21 bit multiply and a 33-bit add, which is far inside the 50 ns clock.

## Word widths

The backend code b lies in -512 to 511, and the window holds 2^22 samples, so the sum reaches 2^31 in magnitude.

| Register | Width | Format |
|---|---|---|
| accumulator | 33 bits, signed | codes, up to 2^31 in magnitude |
| count | 22 bits | samples of the window |
| gain | 19 bits, unsigned | 3 integer and 16 fraction bits, 15 ppm a step |
| reciprocal | 20 bits, unsigned | 20 fraction bits, 1/G near 0.25, 4 ppm a step |
| divider remainder | 20 bits | below twice the gain |
| sample | 18 bits, signed | Vref/32768 (15.3 uV), covers +-4 Vref |
| dither history | 3 x 3 bits | known, enable and dither of the last three samples |

With a residue of 148 codes rms the sum has a noise of 148 x 2^11 codes against a mean of 32 G x 2^22, which gives the 0.06% sigma at 2^22 samples. The 15 ppm steps of the gain and the 4 ppm steps of the reciprocal are well below it. The accumulator and shift scale with the WINDOW_LOG2 parameter (the accumulator is WINDOW_LOG2 + 11 bits), which the benches set lower to run in seconds.

## Dither enable and reset

- While the delayed DITHER_EN is low, the accumulator and count are cleared and the estimate is held.
- The first whole window after the dither returns is dropped, and the second updates the estimate.
- An estimate outside 2 to 6 is refused and the old one kept, so a lost dither or a wrong sign can never divide by a small or negative gain.
- Reset loads the gain 4, the reciprocal 1/4 and the LFSR seed, and marks the history unknown. The first three codes after reset were taken with dither bits that reset erased, so they are neither summed nor given a dither term. The first window after reset counts, since nothing has disturbed the dither.

## Benches

| Bench | Command | What it checks |
|---|---|---|
| gec | `make gec-bench` | stage model and gec with 2^16-sample windows: gains 3.85, 4.00 and 4.02, dither off, the enable toggled, reset in mid-run |
| reset | `make gec-reset` | gec alone with 2^12-sample windows: every output known at every falling edge from the first reset on, over 21,582 clocks with a dither-off period and a reset away from a clock edge |
| model | `make gec-model` | model_tb with its defaults, 2^22 converging samples and a 2^14-sample window |
| flow | `sh flow/run.sh` | the stock OpenROAD flow and the timing of the routed block |

The gec bench checks each estimate twice. It must equal, bit for bit, a reference correlator that the bench builds from the dither that the stage model records for each sample, and it must lie within 1.92% of the true gain. That tolerance is four times the sigma of a 2^16-sample window, the plan's 0.06% scaled by the root of 2^22 / 2^16. Every rebuilt sample is also held to the estimate in use (within 3 LSB) and to the input (within the code rounding, the OTA offset over beta G, and the gain error of the estimate in use). The stage runs with an OTA offset of 2 mV and thresholds 8 to 14 mV off, so the residue has a nonzero mean, which a constant dither would turn into a gain error.

## Run time in Icarus

Icarus 13 evaluates about 2 to 3 million simple statements a second on this machine, and each call of a system function such as $exp or $sin costs as much as several statements. A clock of model_tb costs about 70 us, of which the stage model takes about 30, the correlator 13 and the testbench the rest. The stage therefore computes its gain only when an input changes, and the testbench takes the tone from a table of one window. A default model_tb run of 2^22 + 2^14 samples still takes about 5 minutes. The gec bench, 744,000 clocks with its checks, took 1 min 27 s under `signoff sim signoff/keivo.toml gec --corner tt`, and the reset test 3 s.

## Problems met

- Yosys stopped on the size casts whose width was a localparam ("Static cast with zero or negative size"). The sign extensions are now written as concatenations.
- The flow's timer stopped at the synthesized netlist (STA-0171 syntax error at its line 21), which declared `input signed [9:0] residue`. The ports are now plain vectors and gec.sv takes the signed view inside.
- The first gec bench runs counted an unknown sample at the first clock after reset. The stage model had taken the X on DITHER before the first reset as a dither bit, and its backend pipeline started unknown, so the first codes carried X into the logic. The model now takes any level other than 1 as a low DITHER, as a latch at the pin would, and its pipeline starts at zero. The logic itself gives known outputs for known inputs, which the reset test shows on its own.

## Flow

flow/run.sh runs the stock flow with CORNERS = slow fast, a 0.1 ns hold margin, the IHP track and layer settings, and a 5% derate (0.95 early, 1.05 late) in flow/gec.sdc. It then times the routed block with the extracted SPEF in two OpenROAD sessions, setup with only the slow Liberty (1.08 V, 125 C) and hold with only the fast one (1.32 V, -40 C), and counts the detailed-route DRC and antenna violations.

| Figure | Value |
|---|---|
| cells after synthesis | 2957, 39,100 um2 |
| setup slack, slow corner | 31.283 ns |
| hold slack, fast corner | 0.095 ns |
| routing and antenna violations | 0 |
| wall time, 2 threads | 10 min 11 s |

These come from `signoff sim signoff/keivo.toml flow --corner tt` (the flow bench, no transistor corner), with other runs on the machine. An earlier run of the same flow by `flow/run.sh` gave the same slacks in 11 min 40 s. Detailed routing took most of the time, four optimization passes from 728 violations down to none, mostly Metal2 shorts and spacing. The run is about twice the time that the logic benches and the flow were given together.
