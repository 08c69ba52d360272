# Comparator regeneration at ss

OUT must be past half supply before DACEN, which the phase generator places 2.45 ns after LATCH at ss and 1.18 ns after it at ff in the fast range (1.71 ns at ff in the slow range). We measure the delay from LATCH at half supply to OUT at half supply, with the input stepped by +-2 mV around the comparator's own threshold, alternately above and below it, so that OUT toggles every cycle.

## What failed

At ss, 1.08 V, -40 C in the fast range, with the preamp output near 0.42 V, OUT came 1.09 ns (rising) and 1.18 ns (falling) after LATCH for a 10 mV overdrive. The PMOS latch pair then had only about 0.1 V of gate overdrive. After the integration phase both latch outputs stall near 0.5 V, where the cross-coupled NMOS and PMOS are both close to threshold, since Vtn + Vtp is about 1.03 V at this corner.

## Fix

- The preamp loads were lowered from 13.5k to 10k, which moves the latch inputs to about 0.32 V at ss and gives the pair 0.2 V more drive.
- The latch tail, input pair and cross-coupled devices were enlarged, and the SR latch pull-downs doubled.
- Longer channels (0.25u) on the cross-coupled devices, for their lower threshold, made it slower through the added capacitance, so they stay at 0.13u.
- The latch input pair later became 16u x 0.3u against its length mismatch (see the note on comparator offset). Its lower threshold at 0.3u makes up for the added gate capacitance at ss.

## Result

Scratch testbench with the eight comparators of the threshold testbench, no mismatch, 20 fF on every OUT for the DAC drivers of the MDAC (one inverter, two NAND and two NOR gates) and their wire, 20 ps maximum step. The threshold of each comparator was taken from a threshold search without mismatch. Worst delay over the eight comparators, in ns:

| Corner | Range | OUT rising | OUT falling | DACEN after LATCH |
|---|---|---|---|---|
| ss | fast | 1.20 | 1.32 | 2.45 |
| ff | fast | 0.38 | 0.42 | 1.18 |

The falling edge is slower because it passes through both NOR gates of the SR latch. The other corners and the slow range were not measured with this load.
