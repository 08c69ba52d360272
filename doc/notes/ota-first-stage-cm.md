# OTA first-stage common mode

## Design

CMI only drives the second-stage PMOS loads, so nothing else fixes the common mode of the folded-cascode outputs O1A and O1B. Each NMOS sink is therefore split. Most of it (xmn1, xmn2, 11 fingers on BN) is a plain mirror. The rest is two devices per side (xmk1 to xmk4), one gated by O1A and one by O1B. A differential signal cancels in each pair, while a common-mode rise of O1 pulls more current from both folding nodes and lowers O1 again.

The xmk devices are built from the fingers of the second-stage NMOS (2 um by 0.2 um). The second stage is stacked two high with eight in parallel, each xmk four high with two in parallel, so each xmk is an eighth of a second-stage device and the second-stage current is about four times what one side's xmk pair carries. The loop sets that current to (source current + half the tail current - BN sink current), so the second-stage current follows the first stage.

The local loop has its dominant pole at O1 and its second pole at the low-impedance folding node, so it is stable with the Miller capacitor on O1.

## Failure without it

A 1% mismatch between the PMOS sources and the NMOS sinks moves O1 by about 0.2 V, so the second-stage current goes to zero or to several times its value, and the CMFB cannot recover the output common mode.

## Offset of the loop devices

With the second stage rebuilt from short fingers (see the ff gain note), the first copies of it in the loop were two 2 um fingers stacked two high, 1.6 um2 a device. Their current mismatch reaches the input directly, and the offset over five samples grew to 3.7 mV at tt slow. Each xmk now carries about 30 uA instead of 65 uA, with the BN mirror taking the rest, and is stacked four high, which halves its mismatch. The offset is back under 2 mV.

## Check

The otacm testbench (OTA and bias cells, DC feedback at beta = 0.17, CMFB modelled by its settled level) runs five fixed-seed mismatch samples at each corner and range. Results with the cells at the time of writing:

| Corner, range | O1 common mode (V) | I(second stage) / I(tail) | Offset (mV) | Output CM error (mV) |
|---|---|---|---|---|
| tt fast | 0.604 to 0.611 | 0.84 to 0.91 | -0.67 to 1.14 | -9.6 to 0.0 |
| tt slow | 0.474 to 0.480 | 0.81 to 0.93 | -0.83 to 1.06 | -5.8 to 6.1 |
| ss fast | 0.663 to 0.671 | 0.77 to 0.86 | -0.64 to 0.93 | -1.4 to 10.6 |
| ss slow | 0.550 to 0.559 | 0.70 to 0.84 | -0.79 to 1.33 | 0.6 to 14.5 |
| ff fast | 0.506 to 0.520 | 0.73 to 0.81 | -1.11 to 1.97 | 5.4 to 17.4 |
| ff slow | 0.378 to 0.384 | 0.84 to 0.93 | -0.91 to 1.56 | -6.6 to 3.7 |

The current ratio row allows 0.6 to 1.4. Below 0.6 the second pole moves in far enough to cost the phase margin, and above 1.4 the stage leaves its power budget.

The output common-mode error is the finite gain of the passive CMFB, (load current at BCM - second-stage current) / gm of the loads. The second-stage current is a difference of three mirrored currents, so it moves more over corners than the BCM reference. The loads are 24 fingers of the BCM diode, which centres the error over the corners. The largest remaining error is 17 mV at ff fast, close to the 20 mV of the start-up row, and the offset at ff fast (1.97 mV) sits at its limit. A BCM reference built from a replica of the folded-current difference would remove most of the corner spread.
