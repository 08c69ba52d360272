# OTA and bias currents

Supply currents at tt, 1.2 V, 27 C, from the operating point of the loop testbench (MDAC and bias cells, PH2 held). The first stage was raised for noise (see the noise note), which moves the OTA above the architecture's budget but keeps the stage well inside the specification's 6 mW and 2 mW.

| Block | Fast range (uA) | Slow range (uA) | Architecture budget fast / slow (uA) |
|---|---|---|---|
| OTA first stage (tail 915, sources 2 x 273) | 1461 | 377 | 560 / 140 |
| OTA second stage (2 x 461) | 923 | 239 | 600 / 150 |
| Whole testbench supply, IREF included | 2599 | 657 | |

At 1.2 V the OTA takes 2.86 mW in the fast range and 0.74 mW in the slow range. The first stage runs at 2.6 times its budget and the second stage at 1.5 times.

Every mirror in the OTA keeps the finger width of its reference (see the finger-width note), so the tail, sources and sinks still scale with FAST by the bias generator's 4:1. The BPC diode (10 uA) is not switched by FAST, and the BNC replica takes 20 uA in the fast range and 5 uA in the slow range from a BP mirror.
