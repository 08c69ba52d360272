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

## Open

The likely fixes are a larger sampling capacitor or a smaller pair, to raise the attenuation factor, and larger cross-coupled latch devices. Each costs speed at ss (see the note on latch speed) or input load on the bootstrap, so none has been made yet.
