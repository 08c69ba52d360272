# Time-step failures at LATCH

Two runs of the threshold testbench stopped with "Timestep too small" a few hundred picoseconds after LATCH rose:

| Run | Options | Time | Node named |
|---|---|---|---|
| signoff, ss, fast range, sample 5 | from the configuration | 78.55 ns (second LATCH at 78 ns) | refp |
| scratch, ff, fast range, seed 4, mismatch on the latch input pair only | method=gear reltol=1e-3 | 28.19 ns (first LATCH at 28 ns) | biasp |

Both stop during regeneration, when the latch outputs and the preamp outputs move fastest, and the node named is a reference or bias node with large decoupling rather than a latch node. The other 29 signoff runs at tt, ss and ff and about 15 scratch runs of the whole search did not fail. The testbench exits with an error in this case, as it must, so the flash_threshold row is not measured at ss in the fast range.

The ladder taps have since been decoupled by 55 fF each against the same symptom in the whole-stage testbench. The signoff failure above came before that change, and the scratch failure after it, so the decoupling alone does not remove it. The cause is not found yet. Candidates are the PMOS pair wells tied to the floating tail node, and the 100 ps clock edges into the latch tail. A retry with a smaller maximum step would hide the failure rather than explain it, so the testbench does not retry.
