# MDAC core layout

The core (cell `mdac`, with the OTA and the CMFB inside) is drawn by `make layout`.
Magic runs layout/mdac.tcl in batch with the kit's magicrc, places every device from the
kit's generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) and writes
build/layout/mdac.gds. A short KLayout step then adds the EXTBlock that Magic leaves off
the rppd resistors. The picture is doc/mdac-layout.png.

![MDAC core](../mdac-layout.png)

## Floor plan

Devices sit in horizontal rows. Every terminal leaves its device on a vertical stub into the
channel above the row (drains and gates) or below it (sources and guard rings): Metal3 from
transistors and resistors, Metal5 from capacitors. Each net has one Metal4 track in each
channel it uses, and nets that meet in more than one channel are joined on vertical Metal5
trunks. The summing nodes, the OTA's inner nets and its outputs have their trunks left of
the rows, all others right of them. A transistor's gate is picked up over its first source
strip, where no drain stub passes, so the gate and drain stubs of a row never meet.

From the bottom up:

- the capacitor array, four active rows in a ring of dummies (six rows of 14 units);
- the two top-plate switches, then the OTA input pair;
- the OTA: sinks, the first-stage common-mode sinks with the two rppd nulling resistors,
  the NMOS cascodes with the second stage, the PMOS cascodes with the loads, the tail with
  the folding sources;
- the Miller and CMFB capacitors with the VCM decoupling, then the reference and VCMI
  decoupling;
- the switches: sampling, series and output short (NMOS); DAC NMOS, dither, reset and CMFB
  NMOS; DAC PMOS, dither PMOS, series PMOS, output short PMOS and CMFB PMOS.

The core is 304.6 um by 516.7 um, 157,400 um2 (`mdac.area_um2` of the run below). Much of it
is channel and trunk area.

## Matching

- Capacitor array: rows P, N, N, P from the top. Each 150 fF unit has one 7.02 um square in
  an outer row of its side and its twin point-mirrored about the array centre in the other,
  and so have the two pairs of feedback squares, so every sampling and feedback capacitor of
  a side has the array's centre as its centroid. The active rows keep one pitch (their
  channels are all as tall as the tallest), so both sides share that centre. The dither
  square of each side sits next to the centre column with a dummy at its mirror place.
  Dummies have both plates on VSS. The bottom dummy row sits 0.8 um closer to its
  neighbour than the other rows do.
- OTA pairs are interdigitated unit by unit in the order a b b a a b b a: the input pair (5
  units of 2 fingers of 10 um each side), the folding sources and PMOS cascodes (13
  single-finger units each side), the NMOS cascodes (5 units of 6 fingers), the sinks (3
  units of 9 fingers) and the loads (4 units of 10 fingers). The tail's three units of 14
  fingers flank the folding sources.
- Every OTA device keeps the schematic's width per finger (see the failures below). The OTA
  sizes are named at the top of the OTA part of layout/mdac.tcl as total width, length,
  units and fingers per unit, so a resize is one line.
- The switches are single fingers of the schematic's width, as they are simulated.

## Summing nodes

The top-plate switches and the input pair sit right above the array, so the summing-node
trunks span only the array and those two rows, left of everything else. In every channel
the summing-node tracks are the ones nearest the devices. In the array's channels VSS runs
beside them, and below the top-plate switches VSS runs beside `sum_n`, which lies next to
`sum_p`. No switch-gate track shares a channel with a summing node: PH1E runs in the
channel above the top-plate switches, the summing nodes in the one below. Extracted
coupling from `sum_p` to PH1E is 0.3 fF, to `sum_n` 17 fF and to VSS 62 fF, of 118 fF in
all on `sum_p` (121 fF on `sum_n`).

## Extracted results

`signoff run signoff/mdac.toml -j 2` passes drc, lvs (169 devices, 63 ports), pex and the
locked row. Wiring is 7,905 fF (`mdac.wiring_fF`).

Loop bench on the extracted core, `signoff sim signoff/keivo.toml loop --corner tt,ss,ff`
(mdacdrive and bias schematic):

| Corner | Range | PM (deg) | CM PM (deg) | UGF (MHz) | DC gain (dB) |
|---|---|---|---|---|---|
| tt | fast | 73.0 | 110.6 | 61.4 | 74.2 |
| tt | slow | 64.7 | 110.6 | 25.9 | 77.7 |
| ss | fast | 75.5 | 102.9 | 61.3 | 72.9 |
| ss | slow | 64.7 | 106.1 | 26.7 | 79.4 |
| ff | fast | 65.6 | 112.5 | 58.4 | 71.5 |
| ff | slow | 62.4 | 112.2 | 24.6 | 74.6 |

Noise bench at tt, 105 C, `signoff sim signoff/keivo.toml noise --corner tt` (with
`--schematic` for the schematic rows):

| Netlist | Range | Input noise (uV) | Cp (fF) | OTA first stage (uV) | Gain |
|---|---|---|---|---|---|
| extracted | fast | 164.3 | 344 | 94.9 | 3.994 |
| extracted | slow | 164.0 | 327 | 96.5 | 3.996 |
| schematic, no wire loads | fast | 164.5 | 245 | 93.0 | 3.992 |
| schematic, no wire loads | slow | 163.7 | 223 | 94.9 | 3.994 |

The wire-load estimates (cparasitic) are gone from mdac, ota and cmfb, because signoff's LVS
refuses ideal elements, and keivo.toml now simulates the extracted core in every bench.

## Failures met and their fixes

- **Empty devices, LVS saw none.** The script had a Tcl procedure named `units`, which hid
  Magic's own `units` command that the generators call, so every generated cell came out
  empty. Renamed.
- **Shorted ports (CMO, VCMI, VSS).** gencell puts the lower left corner of a device's fixed
  outline on the box, not its centre, so every device sat half its size off its stubs. The
  script now places by the outline.
- **rppd not a device.** Magic writes rppd without EXTBlock (111/0). layout/extblock.py adds
  it over the body and poly heads, 0.18 um around.
- **Miller capacitors 30 um instead of 33 um.** The generator clamps a cap_cmim at 30 um;
  the script raises its limit to 40 um. The kit's DRC deck passes the 33 um square, so the
  schematic keeps it.
- **pSD.i (226) and pSD.j (222).** With the gate contacted at the top only, the implants
  around the open gate end fall short. Gates are now contacted at both ends.
- **M2.b (286, then 572).** From 0.42 um of length, the generator runs the strip vias to
  within 0.15 um of the joined gate bar. Strip vias now cover 70% of the strip.
- **M2.d (156, then 22, then 56).** The guard-ring tap pad was 0.09 um2; it is now 0.3 by
  0.5 um. The 1 um fingers' strips became too short with the 70% vias and are padded to
  0.24 by 0.62 um (a 0.75 um tall pad hit the gate via pads, M2.b, 32). Drawn as single
  fingers, the 0.13 um switches had lone gate contact pads of 0.12 um2, now widened.
- **A stale GDS.** A Tcl error stopped Magic before it wrote the GDS, and the old one went
  on to the checks. make now deletes it first and fails when Magic writes none.
- **Loop gain 16 dB low, PM 30.6 deg at ss slow on the extraction.** The first layout drew
  the OTA with fingers of 4 to 9 um where the schematic has 2 to 10 um. The model's
  narrow-width terms changed the ratio of the common-mode sinks to the second stage: at ss
  slow the extracted output common mode sat at 0.637 V against 0.554 V on the schematic and
  the DC gain fell from 79.4 to 62.9 dB. With the schematic's finger widths the extracted
  DC gain is the schematic's again (79.4 dB at ss slow).
- **Noise bench could not read the flat core.** benches/noise.py looked for an `ota`
  instance. It now tells the first and second stage of the flat core apart by the labelled
  nets (every drawn net carries its schematic name, `xota_fa` for `xota/fa`).
- **Stage gain 3.02 in the noise bench.** The dither latches hold in PH2 and have no DC
  state of their own. The operating point left the enable latch at 0.62 V with one dither
  unit on REFN and its twin on REFP; nodesets were lost to gmin stepping in the slow range.
  1 kohm on each latch's store node now holds it disabled, in the noise and loop decks.

## Open

- The outputs carry 207 fF (OUTP) and 187 fF (OUTN) of wiring, 49 fF of it between them,
  on their long tracks to the switch rows.
- The stage, ramp and startup benches have not been run on the extracted core.
