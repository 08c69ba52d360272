Changes to the plan
===================

The first transistor-level cut moved the plan in the places below. Each entry
names the section of the keivo architecture that it changes, what it was, what
it is now, and why. Figures are from signoff runs of the schematic at 105 C for
noise and at the corner named otherwise; they are listed with their runs in the
README.

OTA and feedback network (Budgets: Gain, settling and stability; Noise; Power)
-------------------------------------------------------------------------------

* Summing-node parasitic Cp is 261 to 288 fF a side as drawn in the schematic
  (OTA input pair of ten 10 um by 0.2 um fingers, 24 um top-plate switch, wire
  estimate), not the 150 fF of the plan. The feedback factor is therefore
  300 / (300 + 1200 + 75 + 285) = 0.161 rather than 0.17.
* Cc is 1.64 pF rather than 0.9 pF. The kit's PMOS input pair shows about 1.35
  to 1.5 times 4kT gm of drain noise, so the first-stage term of the noise
  table, 2kT gamma n / (beta Cc G^2), only fits with a larger Cc.
* To keep the fast-range crossover near 65 MHz with that Cc, the first stage
  runs at about 1460 uA in the fast range (plan: 560 uA) and the second stage at
  about 920 uA (plan: 600 uA). The OTA draws 2.38 mA fast and 0.62 mA slow at
  tt, 2.86 and 0.74 mW. The fold sources carry about 0.3 of the tail current.
* Measured loop: crossover 63.5 to 67.9 MHz fast (closed-loop time constant
  2.34 to 2.51 ns) and 26.6 to 29.7 MHz slow; phase margin 70 to 83 degrees;
  common-mode phase margin 108 to 114 degrees; DC gain 71.5 to 79.4 dB.
* Noise at 105 C, tt fast: sampling on the summing node 116 uV, OTA first stage
  92 uV, OTA second stage 49 uV, Cf reset 47 uV, dither units 23 uV, total
  165 uV. The totals are 158 uV (ss), 165 uV (tt) and 175 uV (ff) against
  180 uV.
* A local common-mode loop sets the first-stage outputs: part of each NMOS sink
  of the fold is split into two devices gated by the two first-stage outputs.
  It is built from the same fingers as the second-stage NMOS, so the
  second-stage current follows the fold (about 0.47 of the tail by design).
* BNC comes from a replica of the second-stage NMOS, so that the fold's NMOS
  cascode keeps its headroom when the first-stage output level moves with the
  threshold (0.38 to 0.67 V over the corners).

CMFB (Blocks)
-------------

* Refresh capacitors equal the sense capacitors (100 fF each), so each PH2
  removes about half of a common-mode error; the slow range has only ten
  cycles in the 2 us of the start-up row.

MDAC timing and the dither (Timing; Stage ports; Blocks: mdac)
--------------------------------------------------------------

* DITHER and DITHER_EN are latched inside mdac by latches transparent while PH1
  is high. A bit launched at the rising CLK edge belongs to the sample taken in
  that PH1; it must be valid from its launch until PH1 falls, and it drives the
  dither units through the following PH2 whatever DITHER does after that.
* The Cf series switches (long NMOS with a PMOS) turn off while PH2 is still
  above VDD/2, so the residue is valid until about 0.3 ns before the 50% point
  of PH2's falling edge. The next stage samples on its own early phase at that
  point, as this stage samples on PH1E 0.3 ns before PH1 falls. The benches
  read the residue there.
* The positive summing node drives the OTA's negative input and its Cf returns
  to OUTP, since the non-flip-around array inverts.

Flash (Blocks: ladder)
----------------------

* Each ladder tap is decoupled to VSS by a 55 fF MIM capacitor.

Benches and CI time
-------------------

* A whole-stage transient costs about 20 seconds a clock cycle with the kit's
  PSP models (about 740 transistors, gear integration at reltol 1e-3), so a
  64-sample stage run takes about 24 minutes, not the 4.5 minutes of the plan.
  The 128-sample ramp takes about twice that.
* The clocked stage has no DC operating point that ngspice finds, so the stage
  and ramp benches start cold (uic) and settle in six warm-up cycles, the first
  two of them at a 10% overrange input for the device-stress figure.

Changes of the corner and layout cut
====================================

This cut closed the corners and drew the MDAC core. It changed the plan in the
places below. Figures are from signoff runs named in the README and the design
notes.

OTA (Blocks: ota; Budgets: Gain, settling and stability; Noise)
---------------------------------------------------------------

* The OTA takes PH1 as a port. An 8 um by 0.13 um NMOS shorts the two
  first-stage outputs (O1A to O1B) while PH1 is high. Without it the Miller
  capacitors carried the previous residue through PH1 and PH2 started from a
  state that depended on it: 0.2% of the previous residue reached the next
  read-out, 0.9 mV of segment line error on the core ramp at tt.
* The input pair is 125 um by 0.25 um (was 100 um by 0.2 um), against the
  kit's length mismatch, which set most of the OTA offset at ff. Cp on each
  summing node is now 414 to 459 fF on the extracted core (plan: 150 fF), so
  the feedback factor is about 300 / (300 + 1200 + 75 + 440) = 0.149.
  Noise at 105 C on the extracted core is 157.7 to 176.3 uV against 180 uV.

CMFB (Blocks: cmfb)
-------------------

* The refresh capacitors are 200 fF, twice the sense capacitors. Clock charge
  that reaches a refresh plate while it sits on CMO or an output shifts the
  output common mode by that charge over the refresh capacitance, and the drawn
  core leaves about 10 fF of clock coupling on each plate.
* The CMFB takes PH1B and PH2B as ports from mdacdrive instead of making them,
  so every switch gate of the drawn core is a port.

Flash (Blocks: comparator)
--------------------------

* The comparator's top-plate reset is 6 um wide (was 1 um), so the flash samples
  within 0.07 ns of the MDAC at ss.
* The latch input pair is 16 um by 0.3 um and the preamp pair 24 um by 0.2 um,
  against the kit's length mismatch, and the sampling capacitors are 152 fF.

Start-up (Stage ports)
----------------------

* The references and IREF are made from VDD on the chip and never stand above
  it. The start-up bench ramps them with VDD, feeds VDD through 1 ohm and takes
  the clock from a buffer on the ramping supply.

Layout (Files and targets; Blocks: mdac)
----------------------------------------

* The drawn core has rows of devices with a Metal4 track per net in each
  channel and Metal5 trunks right and left of the rows. The CMFB nets, CMO,
  CMI, BCM and VCM keep two empty tracks and 4 um of trunk spacing from other
  nets. The core is about 198,000 um2 (plan floor plan: 150 um by 250 um for
  the whole stage).
* The noise row runs .noise on the extracted core, since the schematic of the
  drawn core carries no wire estimates; it stays an estimate from .noise plus
  kT/C.

Benches and CI time
-------------------

* Transient decks use trapezoidal integration at reltol 5e-4 with KLU, and a
  source that drives nothing forces a time point every 100 ps around each LATCH
  edge. A slow-range cycle then costs about twice the CPU of the plan's
  measurement.
* The dither bits come from the LFSR run in Icarus before the benches, driven
  through a CMOS buffer, instead of d_cosim inside the run.
* The thresholds bench forces time points every 50 ps around LATCH and adds a
  shared-input pass, which triples its run time to 3.5 to 6 minutes.

Changes of the run-time and start-up cut
========================================

This cut brought the CI run of the drawn release (108 minutes on 8 cores) down
toward the 60 minutes that the corners need, centred the residue common mode and
made the start-up runs go through. Figures are from the runs named in the README
and the design notes.

Benches and CI time
-------------------

* The benches simulate the drawn core with its parallel fingers merged into one
  instance of m single fingers (layout/merge.py on Magic's extraction). This is
  the same circuit, a third fewer MOS instances in the stage. Folding the
  fingers into ng is not the same circuit in the kit's PSP model, which gives a
  device of ng fingers about a sixth less gate and drain capacitance.
  signoff/mdac.toml still simulates Magic's netlist as it comes.
* LATCH time points are forced every 200 ps instead of 100 ps, over the same
  windows, which takes about a quarter of the time out of a slow cycle.
* The thresholds bench searches in 1 mV bins, eight steps over +-128 mV and
  three shared-input steps over +-4 mV, instead of 0.5 mV bins in ten and four
  steps.
* CI runs the drawn block's configuration on one core beside the stage
  configuration.

Bias and CMFB (Blocks: bias, cmfb)
----------------------------------

* BCM comes from a copy of half the OTA in the bias cell, at the OTA's finger
  sizes and densities: three tail fingers and two source fingers less four sink
  fingers, an input-pair copy on VCMI, one common-mode sink stack, one
  second-stage finger and four load fingers. A differential pair holds the load
  copy's drain at VCM and drives BCM through a diode. The plan had one load
  finger as a diode on a share of IREF, which missed the second-stage current by
  -5 to +14% over corners and left -21 to +13 mV at the output. The bias cell
  gained the ports VCM and VCMI and draws about 180 uA more in the fast range
  and 47 uA more in the slow range.
* In the drawn core the CMFB nets and the four refresh plates take the tracks
  next to the devices, then a VSS shield between two empty tracks, then the
  other nets. Each top plate now has 0.7 to 1.0 fF to each clock instead of 2 to
  4 fF. The core is about 201,000 um2.

Start-up (Benches and CI time)
------------------------------

* The start-up deck forces time points every 300 ps from 10 to 120 ns, where
  the comparators' SR latches and the non-overlap latch leave their balanced
  power-up state, and every 100 ps around each rising CLK edge, whose end
  ngspice's pulse source can drop. It no longer sets rshunt.

Changes of the model and logic cut
==================================

This cut built the GEC logic, the real-number model and their benches, and
closed the last feedback loop that had no stability row. Figures are from the
design notes on the GEC logic and the model's parameters.

Bias (Blocks: bias)
-------------------

* The BCM replica's load copy takes its gate from a port of its own, BCMR, which
  the stage ties to BCM. The loop bench breaks the replica's loop there
  (Middlebrook, voltage and current injection) with the circuit parsed again in
  PH1, when the CMFB's refresh capacitors hang on BCM, and a project row holds
  its phase margin at 45 degrees or more in both ranges.

GEC logic (GEC logic and model)
-------------------------------

* The dither bit and DITHER_EN of each sample wait three clocks, the latency
  from a bit leaving to its backend code arriving. The window is 2^22 samples,
  so the estimate is the negated sum shifted, and only the reciprocal needs a
  divider: a restoring divider of 36 clocks once a window. The old gain and
  reciprocal serve until both change at one edge.
* An estimate outside 2 to 6 is refused and the old one kept.
* After reset the history is unknown, so the first three codes are neither
  summed nor given a dither term. The first window after reset counts.
* The GEC bench runs windows of 2^16 samples, checks every estimate bit for bit
  against a reference correlator and within 1.92% of the true gain (four sigma
  at that window), and checks every rebuilt sample.

Model (GEC logic and model)
---------------------------

* The settling factor is 1 - exp(-t/tau) + tail. tau comes from the main part
  of a small closed-loop step on the references (30% to 3% of the error), not
  from the loop crossover, which predicted a loss of 0.28% at ss fast that the
  core does not show. The tail is the step's signed error after the window,
  positive where the residue ends beyond its final value, plus the
  exp(-t/tau) that the main pole leaves short, with the same t in the step run
  and in the model. At ss fast the residue ends about 0.14% beyond its final
  value in a slow tail of 5 to 6 ns, which a single time constant can only
  lower, and the model's gain missed the transistors' by 0.218% without it.
* The capacitor ratios come from the netlist's MIM capacitors, sized by an AC
  run of the kit's model at the corner, and the wiring from each summing node
  to the plates.
* The transistor gain comes from the core ramp set-up with ten conversions in
  three segments after four warm-up cycles. The first conversion of each segment
  is dropped, because it follows a residue from the far end of the previous
  segment and the core keeps about 0.05% of it at ss.
* The thresholds and the noise are simulated only at ss in the fast range,
  where the SNDR rows are.
* The planted model fault is a ladder segment drawn three times too long, not a
  cut in the OTA bias. With GEC converged a slower loop lowers G and the dither
  step alike, so SNDR would only fall through the backend's quantization, at a
  gain near 1.3.

Benches and CI time
-------------------

* The 2^22-sample model runs take about 7 minutes each in Icarus, so the model
  bench takes about 14 minutes at ss in the fast range and 3 to 4 minutes
  elsewhere. The flow takes about 10 minutes on two threads.
* signoff starts the runs in the order of the specification's rows, not in the
  order of the configuration's benches: in the CI run of this release the stage
  and ramp runs took the cores first, then the loop and thresholds runs, and the
  model and start-up runs came after them. The order of the benches in the
  configuration therefore does not shorten CI.
* make datasheet builds doc/datasheet.md from the values of a signoff run.

Changes of the feedback reset cut
=================================

Feedback reset (Blocks: mdac; Budgets: Headroom at ss, 1.08 V, -40 C)
----------------------------------------------------------------------

* The Cf reset switches are sized where they are weakest, at ss, 1.08 V and
  105 C, not at -40 C. Each is an NMOS of four 4 um by 1 um fingers, gate on
  PH1, four times the width of before. Its drain junction joins the output in
  PH2 through the series switches.

Benches and CI time
-------------------

* A further configuration, signoff/keivo_hot.toml, runs the core ramp in the
  fast range at ss, 1.08 V and 105 C with the wcs passives, and judges
  residue_linearity and interstage_gain there. CI runs it on one core beside
  the other two configurations. The locked corners stay as they are.
