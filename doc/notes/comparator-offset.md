# Comparator offset

The threshold spread comes from the preamp pair, the rppd loads and the StrongARM latch. Every offset behind the sampling capacitors is referred to the input through the attenuation at the pair's gates, and the latch offsets also through the preamp gain. The sampling capacitors do not matter to first order, because at the threshold both input plates return to the voltage that they sampled.

## What failed

With the first comparator (97 fF sampling capacitors, 40u x 0.3u preamp pair, 8u x 0.13u latch input pair) the worst threshold error over the five signoff samples was 29.25 mV at ff in the fast range and 25.25 mV at ff in the slow range, against the specification's 25 mV. At tt it was 13.25 mV. The errors of one sample were nearly the same in both ranges, so they were static mismatch and not a timing effect.

## Cause

The kit's mismatch model draws the channel length and width of every device with a fixed sigma of 2 nm and 4 nm, independent of its area, on top of the usual area-scaled threshold and mobility terms. At 0.13u, 2 nm is 1.5% of the length. We measured the shift in equivalent gate voltage that a 2 nm longer channel causes, at the bias of each device at ff, 105 C:

| Device | Bias | Shift for +2 nm |
|---|---|---|
| Latch input pair, PMOS 8u x 0.13u | VSG 1.04 V (hard on) | 13.0 mV |
| Same, 8u x 0.3u | same | 2.8 mV |
| Preamp pair, PMOS W/L = 133, L = 0.13u | weak to moderate inversion | 1.8 mV |
| Same, L = 0.2u | same | 0.4 mV |

At ff the latch inputs sit at 0.28 V with 1.3 V on the latch tail, so the 0.13u pair is in velocity saturation and its length mismatch alone gave about 18 mV of pair offset at the latch. With only 1.4 of gain in front of the latch at ff (attenuation 0.35 times preamp gain 4.1), that is about 13 mV sigma at the input. The area terms that the first design was sized against are smaller by a factor of five.

## Fix

- The latch input pair is 16u x 0.3u in two fingers. A scratch run at ff, fast range, signoff sample 3 went from 29.25 mV to 10.75 mV with this change alone.
- The sampling capacitors are 152 fF (10 um square) instead of 97 fF.
- The preamp pair is 24u x 0.2u in four fingers. At W/L near 120 it carries the same current at the same gate voltage as the 40u x 0.3u pair, with half the gate capacitance.

Together the last two raise the attenuation from 0.35 to 0.63, so every offset behind the capacitors is referred to the input by half as much as before (see the note on preamp gain). The same sample then gave 6.25 mV. The input load on the bootstrapped switches falls, because the series combination of the sampling capacitor and the smaller pair is 54 fF against 63 fF before.

Scratch runs of one sample at ff, fast range, with mismatch on one group of devices only (the draws differ between these runs, so they do not add) gave a worst error of about 3 mV each for the latch and SR latch, for the two pairs, and for the preamp loads with their FAST switches.

## Result

Signoff thresholds bench, five fixed-seed samples, worst error of the eight thresholds over each sample (run time of one sample in parentheses). These figures come before the shared-input pass, the 6 um top-plate reset and the LATCH step control:

| Corner | Fast range | Slow range |
|---|---|---|
| tt | 3.25 to 7.75 mV (69 to 80 s) | 2.75 to 6.75 mV (112 to 155 s) |
| ss | 3.25 to 6.75 mV over samples 1, 2, 4 and 5 (57 to 82 s). Sample 3 stopped with a time step too small | 3.25 to 7.25 mV (77 to 87 s) |
| ff | 5.75 to 9.75 mV (68 to 80 s) | 6.25 to 9.25 mV (103 to 109 s) |

The same bench after those changes (`signoff sim signoff/keivo.toml thresholds --corner tt,ss,ff --samples 5`, schematic), with the figure now taken from the shared-input pass. Every sample finished. The own-input figure is in parentheses:

| Corner | Fast range | Slow range |
|---|---|---|
| tt | 3.0 to 8.0 mV (3.75 to 8.75 mV) | 2.5 to 6.5 mV (2.75 to 6.75 mV) |
| ss | 3.0 to 7.0 mV (2.75 to 6.75 mV) | 3.5 to 8.0 mV (3.75 to 7.75 mV) |
| ff | 6.0 to 8.5 mV (5.25 to 9.25 mV) | 6.5 to 9.0 mV (6.75 to 9.25 mV) |

The worst is 9.0 mV at ff in the slow range, sample 3. Every value is within the 18 mV that the flash budget gives to static error. The shared input moves a threshold by up to 2.75 mV at ss in the fast range, 1.75 mV at ff fast and 1.25 mV at tt fast, and by at most 1.25 mV in the slow range (see the note on the thresholds testbench). The stop at ss is described in the note on time-step failures near LATCH.
