# Phase generator operating point at ss

## What failed

The operating point of the phase generator testbench did not converge at ss, 1.08 V, -40 C. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient op ended with NaN on every node, the clock input included. The failure moved between the fast and slow range as delays were trimmed, and the same netlist converged in a plain `op` on some runs, so it is a Newton start-up problem and not a fault of the circuit.

## Cause

The first undamped Newton iteration from all nodes at 0 V sends the PSP models of the cross-coupled NOR latch and the RC delay cells far outside their range, and the NaN it leaves is carried into every stepping method. Replacing the rppd resistors by ideal ones did not help.

## Workaround

`.options noopiter` (skip the first direct iteration and start with gmin stepping) converged at every corner and range. `rshunt=1e12` also converged. Both are simulator options for the testbench, and none is written into a cell. Every scratch testbench of the phase generator, bootstrap and MDAC runs with `noopiter`.
