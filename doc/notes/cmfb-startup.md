# CMFB start-up and refresh rate

## Design

The CMFB is passive. Sense capacitors of 100 fF join each output to CMO, and in PH2 a refresh capacitor per side, charged to VCM - BCM in PH1, is joined between that output and CMO. CMO drives CMI, the gates of the second-stage PMOS loads, so a rise of the output common mode lowers it again. In steady state no charge moves in PH2, which holds when CMO - BCM equals the output common mode minus VCM.

## Failure

The first refresh capacitors were 50 fF against 100 fF of sense capacitance, so each PH2 removed only about a third of the common-mode error, and less once the 0.3 to 0.7 pF of load gate capacitance on CMI is counted. A start-up run at tt fast (MDAC, bias and phase generator from a supply ramp of 100 ns, clocks running) took about 24 cycles to settle within 1 mV of its final level. The slow range has only 10 cycles in the 2 us of the start-up row.

## Fix

The refresh capacitors are now the size of the sense capacitors (100 fF), so each PH2 removes about half of the error. The loads were also shortened from 1 um to 0.5 um, which halves the gate capacitance on CMI.

## Check

Scratch start-up testbench: MDAC, bias and phase generator, the bootstrap replaced by a gate source at VDD + 0.55 V while PH1 is high, next stage on the outputs, VDD ramping from zero in 100 ns. The figure is the output common-mode error 1 ns before the last falling edge of PH2, about 2 us after the ramp.

| Corner | Range | Loads (fingers) | 1 ns before PH2 falls (mV) | At the 50% point of PH2 falling (mV) |
|---|---|---|---|---|
| tt | slow | 25 | 3.9 | -47 |
| ss | slow | 25 | 7.4 | -17 |
| ff | slow | 25 | 3.2 | -76 |
| ff | fast | 25 | 21.4 | -52 |
| ff | fast | 24 | 15.4 | -58 |

In the slow range the error falls by a factor of about 0.56 a cycle and is within 20 mV after 5 to 7 cycles (1.1 to 1.5 us) at every corner run. In the fast range it settles within 0.5 us. The ff fast run at 25 fingers missed the 20 mV, so the loads went to 24 fingers and that run was repeated. The slow-range runs were not repeated with 24 fingers, which moves their steady error by about -4 mV, and tt fast, ss fast were not run.

The project start-up testbench reads the common mode at the 50% point of the PH2 falling edge. In the scratch runs that instant falls inside the charge-injection step of the PH2 switches, which moves the reading by 25 to 80 mV (table). The next stage, sampling before PH2 falls, never sees that step.

## Check after the noise changes

With the OTA raised for noise (40 load fingers, 12 second-stage fingers), the stage start-up testbench at ff fast gives a residue common-mode error of 10.1 mV at the last conversion (2.08 us), read 0.3 ns before PH2 falls. The same testbench at tt fast stops at 0.75 us with 'timestep too small' on REFP, before the last conversion, so tt fast was checked on the scratch testbench above instead: -8.0 mV 1 ns before PH2 falls, within 2 mV of that from the second conversion sample (0.4 us) on. ss and both slow-range cases were not run after the change.
