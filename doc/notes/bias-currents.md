# OTA and bias currents

Supply currents at tt, 1.2 V, 27 C, from the operating point of a scratch testbench with the OTA, CMFB and bias cells in the PH2 feedback network. The 10 uA of IREF comes from the bench and is not counted.

| Block | Fast range (uA) | Slow range (uA) | Budget fast / slow (uA) |
|---|---|---|---|
| OTA first stage (tail 308, sources 2 x 147) | 603 | 155 | 560 / 140 |
| OTA second stage | 538 | 139 | 600 / 150 |
| Bias generator | 94 | 32 | 100 / 100 |
| Total | 1235 | 326 | 1260 / 390 |

The tail and the sources run 10% and 5% above their nominal 280 uA and 140 uA, which the mirror ratios can take back if the first stage must come down to its budget. The second stage is set by the first-stage common-mode loop (about four times the current of one side's common-mode devices), not by the BCM reference, so it lands 10% under its budget.

The BPC diode (10 uA) is no longer switched by FAST, which is why the slow-range bias current falls by three rather than four. The BNC replica takes 20 uA in the fast range and 5 uA in the slow range from a BP mirror.
