# Input pair length and offset

## What failed

With the first stage raised for noise (see the noise note), a 0.15 um input pair gave the lowest noise (170.6 uV at ff fast) and the fastest loop, but the otacm testbench gave an offset of -4.2 to +4.2 mV at ff fast (sigma 3.0 mV over five samples), against the specification's 2 mV. A 14-finger pair of the same length was no better (sigma 2.7 mV).

## Cause

The kit's mismatch model draws one length error of 2 nm sigma per device, whatever its area. At 0.15 um this is 1.3% of the length, and in the fast range at ff the pair runs at a gm/I near 10, where a current-factor error of that size is worth about 1.3 mV at the gate. The threshold shift of the short channel adds to it. Widening the pair does not help.

## Fix

The pair is 0.2 um long (10 fingers of 10 um). A 0.3 um pair brought the offset at ff fast to sigma 1.2 mV but added 80 fF of Cp and cut the crossover to 49 MHz, and 0.25 um sat in between (2.0 mV worst) with 177 uV of noise.

## Open

At 0.2 um one of the five samples at ff fast is still outside the row (2.44 mV, sigma 1.6 mV). Every other corner and range is inside 1.6 mV. Lowering the pair current density at ff fast, or a longer pair with the lost crossover bought back by less Cp elsewhere, would close it.
