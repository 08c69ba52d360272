# Bootstrap bottom plate undershoot

## What failed

At the start of PH1 the isolation PMOS joins the boosted plate to GATE, which still sits at VSS with about 0.5 pF of switch gates on it. The plate gives up charge before the input device has turned on, so the bottom plate, held by nothing at that moment, was driven to -0.48 V at tt, 1.2 V, 27 C in the fast range. The isolation gate is pulled to the bottom plate in PH1 and followed it down. The release PMOS (gate PH1, source VDD) then saw 1.68 V from drain to source, and the kick NMOS 1.64 V, both over the 1.5 V stress limit already at the typical corner.

## Fix

- The bottom plate is now held at VSS by a small NMOS until GATE has risen. Its gate is an inverter on the discharge-cascode source, which is a copy of GATE clamped at VDD minus a threshold, so no device sees the boosted level at its gate.
- The boost capacitor went from 1.5 pF to 2 pF, so GATE loses less of the stored VDD to its load.

After the fix the worst pair at tt is 1.45 V (release PMOS, drain to source). The hold device was later widened to 20 um, which keeps the undershoot near 50 mV at ff. The figures at every corner are in the note on the bootstrap discharge cascode stress.
