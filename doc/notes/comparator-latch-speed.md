# Comparator regeneration at ss

OUT must be valid before DACEN, which comes 1 ns after LATCH in the fast range and 1.5 ns after it in the slow range. We measure the delay from LATCH at half supply to OUT at half supply, with the input stepped from one side of the +62.5 mV threshold to the other between cycles.

## What failed

At ss, 1.08 V, -40 C in the fast range, with the preamp output near 0.42 V, OUT came 1.09 ns (rising) and 1.18 ns (falling) after LATCH for a 10 mV overdrive. The PMOS latch pair then had only about 0.1 V of gate overdrive. After the integration phase both latch outputs stall near 0.5 V, where the cross-coupled NMOS and PMOS are both close to threshold, since Vtn + Vtp is about 1.03 V at this corner.

## Fix

- The preamp loads were lowered from 13.5k to 10k, which moves the latch inputs to about 0.32 V at ss and gives the pair 0.2 V more drive. The preamp gain at ff stays above 4 only because the pair was widened at the same time (see the note on preamp gain).
- The latch tail, input pair and cross-coupled devices were enlarged, and the SR latch pull-downs doubled.
- Longer channels (0.25u) on the cross-coupled devices, for their lower threshold, made it slower through the added capacitance, so they stay at 0.13u.

## Result

LATCH to OUT, no mismatch, delays in ns (OUT rising / falling):

| Corner | Range | 10 mV overdrive | 2 mV overdrive | DACEN after LATCH |
|---|---|---|---|---|
| tt | fast | 0.34 / 0.41 | 0.38 / 0.46 | 1.0 |
| tt | slow | 0.34 / 0.41 | 0.39 / 0.46 | 1.5 |
| ss | fast | 0.70 / 0.83 | 0.86 / 1.08 | 1.0 |
| ss | slow | 0.81 / 0.91 | 1.03 / 1.13 | 1.5 |
| ff | fast | 0.22 / 0.27 | 0.25 / 0.30 | 1.0 |
| ff | slow | 0.22 / 0.27 | 0.25 / 0.30 | 1.5 |

The falling edge is slower because it passes through both NOR gates of the SR latch. At ss in the fast range a 2 mV overdrive still misses DACEN by 0.08 ns on the falling edge, so this is not closed. A NOR output gate that takes the reset side directly made the rising edge slower by more than it saved, and was dropped. These delays were measured with only 2 fF of wire on OUT; the DAC driver load in the stage is not yet included.
