# Comparator offset

The threshold spread comes from the preamp pair, the rppd loads and the StrongARM latch, each referred to the input through the capacitive attenuation at the pair's gates and, behind the preamp, through its gain. The sampling capacitors do not matter to first order, because at the threshold both input plates return to the voltage that they sampled.

## What we found

The first full run at tt (5 samples, both ranges) gave a worst threshold error of 13.25 mV in the fast range and 9.75 mV in the slow range, which meets the specification's 25 mV. The spread per comparator is about 5 mV sigma, however, against the 4 mV that the flash budget allows.

To split the sources we reran one sample (seed 4, tt, fast range) with mismatch kept on one group of devices at a time (mm_ok=0 on the rest). Over the eight comparators, the rms threshold error was:

| Mismatch on | rms error (mV) |
|---|---|
| Every device | 6.6 |
| Latch and SR latch only | 5.0 |
| Preamp pair only | 2.7 |
| Preamp loads and their FAST switches only | 1.1 |

The draws differ between these runs, so the rows do not add exactly, but the latch clearly dominates. Its 2u x 0.13u cross-coupled NMOS alone has about 11 mV of pair offset, and only the product of attenuation and preamp gain (about 0.4 x 5.7 at tt) stands in front of it.

## ff, 1.32 V, 105 C

At ff the spread is about three times larger (sigma 8 to 19 mV per comparator in the fast range), and the worst of the five samples is 31.25 mV, over the specification's 25 mV. The same split at ff (seed 4, fast range, scratch runs with the 55 fF tap decoupling that the ladder has since gained) gave:

| Mismatch on | Threshold errors, D0 to D7 (mV) |
|---|---|
| Latch and SR latch | 9.75, -8.25, -1.75, 6.25, 44.25, 4.75, 14.25, -1.75 |
| Latch tail, cross-coupled pair, resets and SR latch, not the latch input pair | -2.25, -2.25, 0.25, 13.25, 2.25, 0.25, 1.25, 7.75 |
| Preamp pair only | 0.25, -4.75, 0.25, -3.25, -2.75, -2.25, 0.25, 0.25 |

So the latch input pair is the main source at ff, far beyond what its 8u x 0.13u area predicts from the preamp gain of 4.3 alone. At ff the latch inputs sit at 0.28 V with 1.3 V on the tail, so the pair is hard on and the decision is taken within tens of picoseconds, while the preamp outputs are still being kicked by the latch's gate capacitance through their 10k loads. Doubling the cross-coupled devices (4u x 0.2u NMOS, 6u x 0.2u PMOS) left the ff errors unchanged and slowed ss by 0.15 ns, so it was reverted. The run with mismatch on the latch input pair alone stopped on a time-step failure (see the note on time-step failures).

## Open

- The ff row fails. The next step is to slow the latch integration at ff, for instance a smaller latch tail or a latch input pair biased at lower overdrive, and to isolate the preamp outputs from the latch kickback, while keeping the ss delay.
- At tt the latch also dominates. A larger sampling capacitor or a smaller preamp pair would raise the attenuation factor, at the cost of input load on the bootstrap and of preamp gain at ff.
