# Bootstrap discharge cascode stress

## What failed

The stage testbench at tt, 1.2 V, 27 C in the fast range gave a worst device voltage of 1.487 V, across the drain and source of the discharge cascode, against the specification's 1.5 V. The stage testbench gave 1.464 V at ff, 1.32 V, 105 C. A single-bootstrap testbench, slightly harsher than the stage, showed 1.51 V at ff, tt and ss alike with the 0.825 V overrange input.

The peak is not in PH1. During PH1 the cascode source sits within a threshold of VDD (1.17 V at ff, where subthreshold current lifts it), and the cascode sees only about 0.7 V. The peak comes in the first 100 ps of PH2. The discharge NMOS and the cascode were both 4 um, so the discharge NMOS pulled its drain to about 0.3 V while GATE was still boosted near 1.8 V. The cascode, in saturation, then blocked the difference.

## Fix

- The discharge NMOS is now 2 um and the cascode 12 um. The cascode can then carry the discharge current with its source well above ground, so the boosted level is shared between the two devices while GATE falls.
- The hold NMOS on the bottom plate went from 8 um to 20 um. At the start of PH1 it carries the whole GATE charging current, and the bottom plate undershoot (-0.12 V at ff) set the next worst voltages, across the kick NMOS, the hold NMOS and the release PMOS.
- The inverter that drives the hold gate is three times as wide (1.5 um PMOS, 3 um NMOS), with the same ratio and so the same switching level. It keeps the release of the wider hold device as early as before, and GATE now rises faster at ss than it did.

The weaker discharge device makes GATE fall more slowly. At ss it is at 0.1 V when PH2 rises, 1 ns after PH1 falls, so every sampling switch is off before the comparator tap switches close.

## Results

Single bootstrap at its real load (eight 8 um MDAC switches with 150 fF plates, eight 2 um comparator switches with 97 fF plates, 35 fF of wiring), input through 25 ohm with 400 fF, PH1 from an inverter with real edges. The inputs were 0.825 V and 0.275 V held, and a step from 0.55 V to 0.825 V 0.5 ns before PH1 falls, as in the stage testbench. The 50 ns and 200 ns clock periods gave the same figures within 2 mV.

| Corner | Worst voltage | Device | Before the fix |
|---|---|---|---|
| ff, 1.32 V, 105 C | 1.373 V | hold NMOS, gate to drain | 1.511 V, cascode |
| tt, 1.2 V, 27 C | 1.250 V | phase inverter NMOS, drain to source | 1.516 V, cascode |
| ss, 1.08 V, -40 C | 1.296 V | cascode, drain to source | 1.506 V, cascode |

The cascode itself reaches 1.17 V at ff and 1.24 V at tt. At ff the list is now led by devices whose nodes are pushed 35 mV to 55 mV past a rail by coupling at the clock edges, so further width buys little.

| Figure at ss, 0.825 V input | Now | Before |
|---|---|---|
| GATE at the end of PH1 | 1.724 V (VIN + 0.899 V) | 1.735 V (VIN + 0.910 V) |
| GATE rise to 90% | 1.70 ns | 2.28 ns |
| GATE fall, 90% to 10% | 0.76 ns | 0.54 ns |
| GATE below 0.1 V after PH1 falls | 1.01 ns | 0.75 ns |
| GATE 1 ns after PH1 falls | 0.10 V | 0.004 V |

At ff the fall from 90% to 10% takes 0.41 ns and GATE reaches VIN + 1.08 V.

The stage testbench at ff, 1.32 V, 105 C in the fast range gives 1.369 V, on the hold NMOS (gate to drain) at the start of PH1, against 1.464 V before. The stage was not run again at tt or ss, nor in the slow range.

An intermediate sizing (16 um hold NMOS, 1 um and 2 um sense inverter) stopped that stage run at 1.503 us with "Timestep too small" on node refp, during a quiet part of PH2 and after range warnings from the rppd loads of one comparator. The same netlist ran past that point with reltol=1e-4 (that run was stopped soon after, not completed), so we take it for the time-step failure that other stage and threshold runs also show, not a fault of the bootstrap. The final sizing completes the run with the configured options.
