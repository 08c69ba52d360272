# Bootstrap discharge cascode stress

## What failed

The stage testbench at tt, 1.2 V, 27 C in the fast range gave a worst device voltage of 1.487 V, across the drain and source of the discharge cascode, against the specification's 1.5 V. A single-bootstrap testbench showed 1.51 V at every corner with the 0.825 V overrange input (ff, tt and ss alike), so the row was lost at ff and ss.

The peak is not in PH1. During PH1 the cascode source sits within a threshold of VDD (1.17 V at ff, where subthreshold current lifts it), and the cascode sees only about 0.7 V. The peak comes in the first 100 ps of PH2. The discharge NMOS and the cascode were both 4 um, so the discharge NMOS pulled its drain to about 0.3 V while GATE was still boosted near 1.8 V. The cascode, in saturation, then blocked the difference.

## Fix

- The discharge NMOS is now 2 um and the cascode 12 um. The cascode can then carry the discharge current with its source well above ground, so the boosted level is shared between the two devices while GATE falls.
- The hold NMOS on the bottom plate went from 8 um to 16 um. At the start of PH1 it carries the whole GATE charging current, and the bottom plate undershoot (-0.12 V at ff) set the next worst voltages, across the kick NMOS, the hold NMOS and the release PMOS.
- The inverter that drives the hold gate is twice as wide (1 um PMOS, 2 um NMOS), with the same ratio and so the same switching level. It keeps the release of the wider hold device as early as before, and GATE now rises faster at ss than it did.

The weaker discharge device makes GATE fall more slowly. At ss it is at 0.1 V when PH2 rises, 1 ns after PH1 falls, so every sampling switch is off before the comparator tap switches close.

## Results

Single bootstrap at its real load (eight 8 um MDAC switches with 150 fF plates, eight 2 um comparator switches with 97 fF plates, 35 fF of wiring), input through 25 ohm with 400 fF, PH1 from an inverter with real edges. The inputs were 0.825 V and 0.275 V held, and a step from 0.55 V to 0.825 V 0.5 ns before PH1 falls, as in the stage testbench. The 50 ns and 200 ns clock periods gave the same figures within 2 mV.

| Corner | Worst voltage | Device | Before the fix |
|---|---|---|---|
| ff, 1.32 V, 105 C | 1.384 V | kick NMOS, gate to source | 1.511 V, cascode |
| tt, 1.2 V, 27 C | 1.254 V | sense PMOS, drain to source | 1.516 V, cascode |
| ss, 1.08 V, -40 C | 1.298 V | cascode, drain to source | 1.506 V, cascode |

The cascode reaches 1.18 V at ff. At ff the list is now led by devices whose gate or source nodes are pushed 35 mV to 65 mV past a rail by coupling at the clock edges, so further width buys little.

| Figure at ss, 0.825 V input | Now | Before |
|---|---|---|
| GATE at the end of PH1 | 1.725 V (VIN + 0.900 V) | 1.735 V (VIN + 0.910 V) |
| GATE rise to 90% | 1.80 ns | 2.28 ns |
| GATE fall, 90% to 10% | 0.76 ns | 0.54 ns |
| GATE below 0.1 V after PH1 falls | 1.02 ns | 0.75 ns |
| GATE 1 ns after PH1 falls | 0.10 V | 0.004 V |

At ff the fall from 90% to 10% takes 0.43 ns and GATE reaches VIN + 1.08 V.
