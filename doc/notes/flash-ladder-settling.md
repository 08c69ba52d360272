# Ladder settling

The ladder is 16 rppd segments of 500 ohm (2u x 3.6u) from REFN to REFP, 62.5 uA at 0.5 V. The inner taps see about 2k ohm, and every tap carries the input plates of two comparators. When PH2 closes the tap switches, each input plate moves from its sampled input to its tap, and the tap charge has to leave through the ladder before LATCH, 3 ns later in the fast range.

## What we saw

In the scratch threshold bench at ss, fast range, the T1P to T1N difference was still 0.4 mV short of its final value at LATCH, and it recovered with a time constant of about 0.85 ns. That is the slowest mode of the loaded ladder (16 x 500 ohm against roughly 1 pF in all). At tt the residue at LATCH was 0.13 mV. The switching edges of PH2 also kick every tap by 60 to 180 mV through the transmission-gate overlap, and this settles within the first 2 ns.

In the threshold bench each comparator sits near its own threshold, so its input plates barely move at PH2 and the tap charge is small. In the stage, all eight comparators see one input, and a tap can be kicked by the full difference between the input and the tap. The residue at LATCH then scales with that kick, and 3.5 time constants leave about 3% of it. This dynamic error has not been measured yet. It belongs to the stage bench and to the 5 mV dynamic flash budget.

## Tap decoupling

The taps now carry 55 fF of cap_cmim each, added against the whole-stage time-step failures at LATCH. The settling figures above were taken before that change and have not been repeated. The decoupling lowers the first kick but slows the slowest mode, roughly in proportion to the added 0.44 pF.

## Reference source resistance

The bench feeds REFP and REFN through 5 ohm each. With 20 ohm the ladder current dropped 2.5 mV across the two resistors, and every threshold moved toward zero by 0.5% (up to 2.75 mV at 437.5 mV).
