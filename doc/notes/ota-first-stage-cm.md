# OTA first-stage common mode

## Design

CMI only drives the second-stage PMOS loads, so nothing else fixes the common mode of the folded-cascode outputs O1A and O1B. Each NMOS sink is therefore split. Most of it (xmn1, xmn2, 11 fingers on BN) is a plain mirror. The rest is two devices per side (xmk1 to xmk4), one gated by O1A and one by O1B. A differential signal cancels in each pair, while a common-mode rise of O1 pulls more current from both folding nodes and lowers O1 again.

The xmk devices are built from the fingers of the second-stage NMOS (2 um by 0.2 um). The second stage is stacked two high with twelve in parallel, each xmk four high with four in parallel, so each xmk is a sixth of a second-stage device and the second-stage current is about three times what one side's xmk pair carries. The loop sets that current to (source current + half the tail current - BN sink current), so the second-stage current follows the first stage.

The local loop has its dominant pole at O1 and its second pole at the low-impedance folding node, so it is stable with the Miller capacitor on O1.

## Failure without it

A 1% mismatch between the PMOS sources and the NMOS sinks moves O1 by about 0.2 V, so the second-stage current goes to zero or to several times its value, and the CMFB cannot recover the output common mode.

## Offset of the loop devices

With the second stage rebuilt from short fingers (see the ff gain note), the first copies of it in the loop were two 2 um fingers stacked two high, 1.6 um2 a device. Their current mismatch reaches the input directly, and the offset over five samples grew to 3.7 mV at tt slow. Each xmk now carries about 30 uA instead of 65 uA, with the BN mirror taking the rest, and is stacked four high, which halves its mismatch. The offset is back under 2 mV.

## Check

The otacm testbench (OTA and bias cells, DC feedback at beta = 0.17, CMFB modelled by its settled level) runs five fixed-seed mismatch samples at each corner and range. Results with the cells at the time of writing (first stage raised for noise, see the noise note):

| Corner, range | O1 common mode (V) | I(second stage) / I(tail) | Offset (mV) | Output CM error (mV) |
|---|---|---|---|---|
| tt fast | 0.621 to 0.629 | 0.49 to 0.52 | -0.93 to 1.57 | -13.5 to -4.7 |
| tt slow | 0.485 to 0.491 | 0.47 to 0.53 | -0.59 to 0.76 | -7.5 to 3.4 |
| ss fast | 0.672 to 0.680 | 0.43 to 0.47 | -0.56 to 0.60 | 1.4 to 12.9 |
| ss slow | 0.556 to 0.565 | 0.39 to 0.47 | -0.56 to 0.93 | 1.2 to 14.4 |
| ff fast | 0.527 to 0.541 | 0.42 to 0.47 | -1.97 to 2.44 | 0.5 to 12.3 |
| ff slow | 0.391 to 0.397 | 0.49 to 0.53 | -1.07 to 1.57 | -9.3 to -0.3 |

The tail is now three times the sources rather than twice, so the second-stage current sits near half the tail and the current-ratio row allows 0.3 to 0.7. Below 0.3 the second pole moves in far enough to cost the phase margin, and above 0.7 the stage leaves its power budget.

The output common-mode error is the finite gain of the passive CMFB, (load current at BCM - second-stage current) / gm of the loads. The loads are 40 fingers of the BCM diode. The offset at ff fast is outside the row in one sample of five (see the pair-length note).
