# Flash and MDAC sampling skew

The flash samples the input on capacitors at the MDAC's instant, so that its dynamic error stays within the 5 mV that the plan budgets. Both open their top plates on PH1E, and both bottom plates track the input through switches on the same boosted gates. Each path lags the input by roughly the sum of two time constants: its sampling switch on its own capacitor, and its top-plate switch on everything that hangs on the top plate. The effective sampling instant of each is earlier than the PH1E edge by that lag, and any difference between the two is an input error of the lag difference times the input slope (28.6 mV/ns at the zero crossing of a full-scale 9.1 MHz sine).

## What failed

The comparator's top-plate reset was 1 um wide, against 24 um on the MDAC's summing node. The top plate carries 152 fF of sampling capacitor and about 90 fF of preamp gate, so its time constant was about three times the MDAC's.

We measured the skew in a scratch deck of the whole stage cell (phase generator, one bootstrap per side, bias, flash with its ladder, and mdac with its OTA and CMFB, all unmodified), with the next-stage load and the input through 25 ohm per side. The sample of cycle 6 is read in three runs from the same start: the input held at 0 and at +10 mV differential, and a ramp of 28.6 mV/ns that crosses 0 at the falling CLK edge. For the MDAC we read the residue on the next-stage load 0.3 ns before PH2 falls, and for each comparator its top-plate difference 0.2 ns before LATCH. The two held inputs give each readout's gain, and the ramp then gives each block's sampled input, which divided by the slope is its effective sampling instant. Both readouts come after the charge on the top plates has been frozen, so neither depends on when the sampling switches open.

| Corner, range | Reset | MDAC instant after CLK falls | Flash instant after CLK falls | Flash lag | Input error at 28.6 mV/ns |
|---|---|---|---|---|---|
| ss, fast | 1 um | 238 ps | -367 to -379 ps | 0.61 ns | 17.5 mV |
| ss, fast | 3.3 um | 244 ps | 93 to 95 ps | 0.150 ns | 4.3 mV |
| ss, fast | 6 um | 244 ps | 178 to 180 ps | 0.065 ns | 1.9 mV |
| tt, fast | 6 um | 181 ps | 149 to 151 ps | 0.031 ns | 0.9 mV |

PH1E falls 0.50 ns after the CLK edge at ss with the 1 um reset, 0.53 ns with the 6 um reset, and 0.37 ns at tt with the 6 um reset. The range over the eight comparators is a few picoseconds, since they share one PH1E and one boosted gate. Schematic, fast range, nominal models (ss at 1.08 V and -40 C with wcs passives, tt at 1.2 V and 27 C), trap with reltol 5e-4 and KLU, 50 ps maximum step.

The lag at 1 um is larger than the 0.46 ns estimated for ss in the design review of the first cut. It costs 17.5 mV against the 5 mV budget.

## Fix

The reset is 6 um wide. A reset of 3.3 um gives the top plate the time constant of the MDAC's summing node (24 um on about 1.75 pF), but leaves 0.15 ns, because the comparator's 2 um sampling switch on 152 fF is four times slower than the MDAC's 8 um switch on 150 fF. Widening the comparator's sampling switch would load the bootstraps, so the reset makes up the difference instead. The lag falls slowly beyond 6 um (a fit of the three runs puts it near 40 ps at 8 um), while each micrometre adds sixteen gates to PH1E and junction capacitance to the top plate.

At 6 um the attenuation to the preamp gates falls by about 1% (top-plate gain 0.79 against 0.80 at 3.3 um on the outer comparators), and the PH1E edge slows enough to move the MDAC's own instant by 6 ps.

## Open

The skew was measured at ss and tt in the fast range only. ff and the slow range, whose sampling edges are the same, were not run, and the stage benches cover them through their SNDR rows.
