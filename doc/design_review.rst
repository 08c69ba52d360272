Design review
=============

The plan was read against the specification by reviewers who had no part in it,
each working concrete failing cases by hand. A second reading of the plan added
three cases (S1 to S3). Every case below was checked against the plan and the
plan carries its fix. No requirement was eased.

The covering runs are signoff runs of ``signoff/keivo.toml`` unless named
otherwise. Figures from them are listed in the README with the run that made
them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The code is held until the next LATCH, so DAC drivers gated by PH2
       alone first switch to the stale code; the OTA runs to a rail and a
       code-dependent error of about 1.5 mV is left at ss. Units that change
       code also short REFP to REFN for a moment.
     - blocks stage_corners
     - DACEN from the phase generator after the slowest regeneration; both
       DAC switches of a unit stay open until DACEN.
     - stage_corners at ss in the fast range; row dac_gating counts DAC
       switch gates driven on between PH2 and DACEN in every stage run.
   * - R2
     - A 4:1 drop of preamp current into fixed loads either halves the
       slow-range preamp gain (threshold sigma near 8 mV) or drives the
       fast-range preamp pair into triode; the latch input level then moves
       over 0.19 to 0.82 V.
     - blocks flash_threshold
     - FAST switches the rppd preamp loads from R to 4R so that I R and the
       gain hold; the latch input pair is chosen for that level.
     - flash_threshold, both ranges, every corner, 5 mismatch samples.
   * - R3
     - Rebuilding 64 transistor samples with G = 4 gives 54.4 dB at G = 3.95
       and 45 dB at 3.85, because GEC needs millions of samples.
     - blocks stage rows
     - The stage bench fits the rebuild gain with a sine at the known
       frequency by linear least squares, as a stand-in for converged GEC,
       and prints the fitted gain.
     - stage_typical, stage_corners; tests/test_sndr.py on records with a
       known gain, error and dither.
   * - R4
     - The residue carries -G r Vref/16, so the dither correlation is -32 G
       codes; dividing by +32 G inverts the rescaled residue.
     - minor
     - One sign convention, -32 G, for logic, model and tests.
     - Not covered yet: the GEC logic and its bench are not built (pending).
   * - R5
     - The worst residue left out dynamic flash error and MDAC offset; with
       them the residue reaches 502 mV and the OTA swings 0.25 V a side.
     - costs margin
     - Input-referred range budget (18 mV static, 5 mV dynamic, 3 mV offset)
       and headroom at +-0.25 V a side.
     - interstage_gain and residue_linearity at ss; stage_corners; row
       ota_offset (5 mismatch samples).
   * - R6
     - In PH1 only the output short opposes the open-loop OTA, so its offset
       times about 30 reaches the residue through Cf; at ss the short at
       0.55 V is almost off.
     - blocks stage_corners
     - Cf output plates reset to VCM in PH1 and joined to the outputs by
       series switches in PH2; switches near VCM long-channel or
       complementary, sized at ss.
     - stage_corners and interstage_gain at ss; startup.
   * - R7
     - The GEC logic never saw DITHER_EN; with the dither off its estimate
       divides by almost zero, reset to zero divides by zero, and an LFSR
       reset to zero sticks.
     - blocks gec_reset
     - DITHER_EN goes to the GEC logic, which holds and clears while the
       dither is off; reset loads the ideal gain and a nonzero seed.
     - Not covered yet: the GEC logic is not built (pending). The PN
       generator that it will use already resets to a nonzero seed.
   * - R8
     - At ff, 1.32 V, full scale, the boosted gate reaches about 2 V; a single
       discharge device would hold 2 V and a PMOS with its well at VDD would
       dump the boost charge.
     - costs margin (lifetime)
     - Discharge cascode with its gate at VDD, PMOS wells on the boosted
       plate, 1.5 V stress limit with a 10% overrange input.
     - Row device_stress, the worst voltage across the boosted-path devices
       in every stage run, two overrange cycles ahead of the sine.
   * - R9
     - With a passive CMFB, CMI on the first-stage devices closes a positive
       loop and the outputs lock to a rail at power-up.
     - blocks startup
     - CMI drives the second-stage PMOS loads.
     - cm_phase_margin and startup, both ranges, every corner.
   * - R10
     - The noise budget left out the summing-node parasitic, the second stage
       and a realistic gamma of the folded-cascode sinks; the total reached
       171 to 180 uV.
     - blocks input_noise
     - Cc = 0.9 pF and a 560 uA first stage (140 uA slow); the budget carries
       Cp, the second stage and the capacitor corner.
     - input_noise at 105 C, every corner, both ranges, each term printed.
   * - R11
     - A slow-ramp threshold search resolves only +-11 mV in its time; 2 mV
       steps would take 500 CPU minutes for the row.
     - blocks flash_threshold in CI
     - All eight thresholds found together by successive approximation with
       alterparam and reset, 0.5 mV in ten steps.
     - flash_threshold run time printed as thresholds.seconds;
       tests/test_thresholds.py on a known step.
   * - R12
     - The CI estimate left out faults, the mdac configuration, slow-range
       run lengths and start-up; the total was near 290 CPU minutes.
     - blocks the CI aim
     - Faults aimed at short rows only; 64-sample slow ramp; slow runs
       budgeted at their length.
     - CI wall time and bench minutes recorded in the README.
   * - S1
     - Nothing set the common mode of the OTA's first-stage outputs: CMI
       drives only the second-stage loads, so a 1% mismatch between the fold
       sinks and sources moves the second-stage gates by about 0.2 V and
       their current collapses or doubles. Nominal runs hide it.
     - blocks every OTA row on real parts
     - A local first-stage common-mode loop: part of each NMOS sink is split
       in two devices gated by the two first-stage outputs, so a common-mode
       rise is pulled back and a differential signal cancels.
     - Rows ota_stage2_current and ota_offset, 5 mismatch samples, every
       corner, both ranges.
   * - S2
     - Gain, linearity and common-mode margin bind the extracted core, but
       the ramp and loop rows of the keivo configuration simulate the
       schematic; 9 fF of wiring across each Cf would move the gain from
       3.95 to 3.83 unseen.
     - blocks interstage_gain on silicon
     - mdac is drawn; its entry in the keivo configuration has its layout
       and no wire estimates, so every bench simulates its extracted netlist
       at every corner, and a missing layout fails.
     - interstage_gain, residue_linearity, ota_phase_margin and
       cm_phase_margin on the extracted core; signoff/mdac.toml (drc, lvs,
       pex, ota_phase_margin).
   * - S3
     - DITHER drives the dither switches through PH2 with no latch; the GEC
       logic launches the next bit at the edge that ends PH2, before the
       phase generator lowers PH2, and 0.1 ns of overlap costs about 10 mV
       at the residue.
     - blocks stage rows in the whole converter
     - DITHER and DITHER_EN are latched inside mdac, transparent only while
       PH1 is high. A bit launched at the rising CLK edge belongs to the
       sample taken in that PH1; it must be valid from the rising CLK edge
       plus the launch delay until PH1 falls.
     - stage_typical and stage_corners, with the PN generator launching each
       bit 10 ps after the rising CLK edge through a real driver, while PH2
       is still high.

Review of the changed plan
--------------------------

The changes of the first transistor cut (see the plan changes note) were given,
with the specification and the plan, to a reviewer who had no part in them. The
reviewer worked by hand and reported four cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - P1
     - At about 20 s a clock cycle, the six stage runs take 140 to 171 CPU
       minutes and the six ramp runs 204 to 235; with start-up and the short
       benches the total is 500 to 570 CPU minutes, 63 to 71 minutes on
       8 cores against the 45-minute aim. Extracted ramps, once the core is
       drawn, would add 200 to 350 CPU minutes.
     - blocks the CI aim
     - Not fixed in this cut. The CI run of this cut took 64 minutes with
       most whole-stage runs stopping early; the wall time is recorded in
       the README. The reviewer's proposal, a ramp bench on the MDAC alone with the code
       driven through its own drivers, is the way planned for the extracted
       core.
     - CI wall time in the README.
   * - P2
     - The noise table counts the Cf reset and the dither units on top of the
       summing-node kT/C, whose charge is frozen when PH1E opens; the two terms
       are the Cf and Cd shares of it. The totals are 156 uV (tt) and
       166 uV (ff), not 165 and 175.
     - minor (conservative)
     - Not changed: the noise bench keeps the plan's terms, so the row is
       judged on the larger estimate. Cc and the first-stage current were
       sized against it and can be revisited.
     - input_noise, each term printed.
   * - P3
     - With beta = 0.161 a 2 mV OTA offset is 3.11 mV at the input, over the
       3 mV of the range budget, and the line error from finite gain grows by
       6%.
     - costs margin
     - The OTA offset row stays at +-2 mV; the larger Cp is the cause.
     - ota_offset (5 samples); residue_linearity at every corner.
   * - P4
     - The reviewer took the sine to run during the two overrange cycles, so
       that a boosted PH1 might miss its peak.
     - none
     - Not a fault: the sine starts after the warm-up, and the two overrange
       cycles hold 0.825 V on one side and then on the other as DC levels
       through a whole boosted PH1 each.
     - device_stress.

Review of the first cut
-----------------------

The first transistor cut was read as a designer would, and its runs were
repeated and varied outside the project's benches. Each case below was shown by
a run or by the netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Whole-stage transients stopped a few hundred ps after LATCH. The step
       grew along the strobe delay's RC ramp, the next attempt spanned LATCH
       and every latch's regeneration, the OSDI models ran to NaN, and ngspice
       retried from the NaN. The earlier note blamed the rppd, wrongly.
     - blocks every whole-stage row
     - Trapezoidal integration at reltol 5e-4 with KLU in the transient decks
       only, and breakpoints every 100 ps around each LATCH edge from a bench
       source that drives nothing. Cause and pass counts over independent
       runs are in the design note on the LATCH time step.
     - stage, ramp and startup at every corner and range in CI.
   * - C2
     - gear with reltol 1e-3 left about 0.21 mV of residue error against a
       tight-tolerance reference, 40% of the linearity limit.
     - blocks residue_linearity
     - Tolerances chosen by that comparison; the numerical error of the
       chosen setting is stated in the design note on the LATCH time step.
     - The recorded reference comparison in that note.
   * - C3
     - The PN generator under d_cosim skipped LFSR states when ngspice
       rejected a time step, so runs could not be compared cycle by cycle.
     - costs the model comparison
     - The same RTL runs in Icarus before the bench and its bits drive
       DITHER through the bench's CMOS driver.
     - Every stage run compares its recorded dither bits with the LFSR's own
       sequence and fails on a difference; tests/test_lfsr.py checks the
       Python LFSR against the Icarus output.
   * - C4
     - No bench clipped the residue at the backend's +-0.5 V or printed its
       peak, so a flash error up to about 56 mV still rebuilt cleanly.
     - can hide a stage_corners miss
     - The stage rebuild and the ramp fit clip at +-0.5 V and print the peak
       residue.
     - Rows stage_peak_residue and ramp_peak_residue at every corner, both
       ranges.
   * - C5
     - The comparator's top-plate reset was 1 um against the MDAC's 24 um, so
       the flash sampled 0.22 ns (tt) to 0.46 ns (ss) behind the MDAC.
     - costs margin, can fail at ss
     - Reset widened from 1 um to 6 um, which also makes up for the
       comparator's slower 2 um sampling switch. Flash lag at ss fast went
       from 0.61 ns (17.5 mV) to 0.065 ns (1.9 mV), 0.031 ns at tt.
     - The recorded skew run at ss in the design note on flash sampling skew;
       stage_corners.
   * - C6
     - Each comparator had its own input in the thresholds bench, which
       cancelled the kick that one shared input puts on each tap.
     - flash_threshold reads low
     - A pass with one shared input re-searches each threshold within +-4 mV
       of its own-input value; the row is judged on the shared-input error.
       The shift reached 2.75 mV at ss fast.
     - flash_threshold (5 samples, every corner, both ranges).
   * - C7
     - dac_gating counted DAC gates on before DACEN, which the gating made zero
       by construction; a code arriving after DACEN was not covered.
     - R1 not covered
     - The figure is now the margin from the last code edge at the DAC
       drivers, with the real load, to DACEN.
     - Row code_margin at every corner, both ranges.
   * - C8
     - The start-up bench held REFP and VCM up while VDD ramped from zero,
       which forward-biased the REFP switch wells, and judged only the output
       common mode.
     - hazard at power-up
     - The references are made from VDD and must never stand above it, which
       the README states. The bench ramps them with VDD, feeds VDD through
       1 ohm and buffers the clock from the ramping supply.
     - startup and the project row startup_differential, every corner,
       both ranges.
   * - C9
     - make test failed on a fresh machine because pytest was not installed,
       and the README named no set-up command.
     - blocks a new user
     - setup.sh installs what the build, tests and benches need. The README
       names it and make test, and .ci/run calls both.
     - .ci/run on a fresh clone.
   * - C10
     - Two pending reasons were untrue.
     - record
     - signoff/pending rewritten from the runs of this cut.
     - signoff/pending as printed by CI.
   * - C11
     - A 4 ns step at tt in the slow range landed three comparators in the
       wrong state without stopping (bubble code, 1.19 V residue).
     - blocks stage rows in the slow range
     - The chosen settings give the same codes and residues as a
       tight-tolerance reference in each range.
     - The recorded comparison in the design note on the LATCH time step.
   * - C12
     - The ports table called the residue valid at PH2's end, where the core
       ramp reads the gain several percent high.
     - hazard
     - README and datasheet: sample at least 0.3 ns before PH2 falls.
     - Benches' read point.

Review of the second changed plan
---------------------------------

The change that moves the ramp bench to the MDAC core, splits the drawn core
from its drivers and re-budgets CI time was read by a reviewer who had no part
in it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With ideal thresholds a segment ends at 263 mV, while a flash at its
       25 mV limit takes it to about 364 mV, so the core ramp would judge
       linearity on too small a swing.
     - blocks residue_linearity cover
     - The bench thresholds are the ideal ones offset by 25 mV with
       alternating sign.
     - residue_linearity and ramp_peak_residue.
   * - E2
     - The fast core ramp is the longest run; the CI total was 300 to 430 CPU
       minutes.
     - costs CI time
     - The per-run minutes and the CI wall time are measured and recorded.
     - CI wall time and bench minutes in the README.
   * - E3
     - A drawn mdac without its drivers exposed about 40 switch gates, so it
       could not match a schematic that held the drivers.
     - blocks every extracted-core row
     - mdac is the drawn core with every switch gate a port; mdacdrive holds
       the drivers, the phase complements and the dither latches.
     - mdac lvs; ramp and loop on the extraction.
   * - E4
     - D switched at the comparators' decision time puts a stale code on the
       first sample of each segment, a flash fault inside a core row.
     - costs margin
     - The ramp bench switches D a fixed margin before DACEN; late codes are
       the code_margin row's.
     - code_margin in the stage bench.
   * - E5
     - In the core bench LATCH and the boosted gates lost the comparator
       loads, so DACEN could come early and lengthen settling.
     - costs margin
     - GATEP, GATEN and LATCH carry the loads of the eight comparators.
     - ramp at ss.

Review of the corner and layout cut
-----------------------------------

The changes of this cut (see the plan changes note) were given, with the
specification and the plan, to a reviewer who had no part in them and worked by
hand.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - F1
     - The PH1 short between the OTA's first-stage outputs was an 8 um by
       0.13 um NMOS. At ss, 1.08 V, -40 C the outputs sit at 0.67 V, so its
       VGS is 0.41 V, below threshold; the residue memory that it removes
       would return there.
     - blocks residue_linearity at ss
     - The short is now 20 um by 0.5 um. An operating point at ss, -40 C with
       O1 at 0.68 V gives 3.4 kohm (2.5 Mohm for the old device), 0.28 kohm at
       tt and 0.18 kohm at ff.
     - residue_linearity and interstage_gain at ss on the extracted core; the
       residue memory runs at ss in the design note on residue memory.
   * - F2
     - The CI time table of the plan is out of date: 550 to 900 CPU minutes,
       69 to 113 minutes on 8 cores, against 40 to 55.
     - costs CI time
     - Not fixed. The measured minutes of each bench and the CI wall time are
       in the README.
     - CI wall time in the README.
   * - F3
     - The larger summing-node capacitance lowers beta to 0.148 to 0.151, so
       the fast-range closed-loop time constant is 2.5 to 2.8 ns against the
       plan's 2.5 ns.
     - minor
     - Accepted: the settling error stays near 0.1%, linear, and within the
       gain window.
     - interstage_gain and residue_linearity on the extracted core.
   * - F4
     - About 10 fF of clock coupling left on each refresh plate shifts the
       output common mode by up to about 54 to 66 mV by the plan's figures,
       eating the output-stage headroom at ss.
     - costs margin
     - Quiet routing of the CMFB nets and 200 fF refresh capacitors; the shift
       measured at tt fast on a scratch core run is -18 mV, of which -14 mV is
       the replica offset. A CMFB block with its own trunks is left open.
     - startup (output common mode at every corner, both ranges).
   * - F5
     - The ramp bench loads GATEP, GATEN and LATCH like the comparators but
       not PH1E, whose load doubled with the 6 um comparator reset.
     - minor
     - Not fixed in this cut; listed in signoff/pending.
     - stage bench, which carries every comparator.
   * - F6
     - The schematic of the drawn core has no wire estimates, and the noise
       row now runs on the extracted core.
     - minor
     - Every bench simulates the extraction, so no keivo run uses the bare
       schematic. The noise figure is stated as an estimate from .noise on the
       extracted core plus kT/C.
     - input_noise; README.
   * - F7
     - The dither bits are computed in Icarus before the run and played in
       through a CMOS buffer, instead of the LFSR acting during the run.
     - minor
     - Kept, because d_cosim advanced the LFSR on rejected time steps. The
       same RTL makes the bits, and every stage run checks them against the
       LFSR's sequence. Stated in the README.
     - stage bench dither check; tests/test_lfsr.py.
   * - F8
     - At beta = 0.1475 the 3 mV MDAC offset share allows 1.77 mV of OTA
       offset, not 2 mV.
     - none
     - The ota_offset row stays at +-2 mV; the worst of its 30 draws is
       1.79 mV at ff fast, and the range budget keeps 4.2 mV spare at 2 mV.
     - ota_offset.

Review of the run-time and start-up cut
---------------------------------------

The changes of this cut (the last section of the plan changes note) were given,
with the specification and the plan, to a reviewer who had no part in them and
worked by hand, without simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - G1
     - The kit draws length and width mismatch once an instance, not divided
       by m, so a merged group of ten fingers of the OTA pair takes a 0.8%
       length error where Magic's ten fingers average to 0.25%. A mismatch run
       on the merged core would overstate the offset about threefold.
     - cover gap
     - No bench samples mismatch on the drawn core: the OTA rows with
       mismatch run the schematic OTA, and the thresholds bench has no MDAC.
       layout/merge.py now says that the merged netlist is the same circuit
       without mismatch only, and refuses fingers with zero junction area,
       for which the kit would compute its own.
     - tests/test_merge.py; loop at tt on both netlists (design note on the
       extracted core's fingers).
   * - G2
     - The BCM replica is a feedback loop, and the refresh capacitors on BCM
       in PH1 move its second pole. Uncompensated, with 40 fF at the load
       copy's drain, the reviewer's sizes give 27 deg in PH1.
     - cover gap
     - The load copy's drain carries 2 pF as the dominant pole. AC loop-gain
       runs of the bias cell at tt, ss, ff and ff 1.08 V in both ranges gave
       73 to 76 deg with 0.5 pF on BCM and 56 to 58 deg with 1.35 pF (design
       note on the output common mode). These are scratch runs, not a CI
       bench.
     - The loop bench now breaks the replica loop at its own port (BCMR) in
       PH1 with the refresh capacitors on BCM through their switches, and the
       project row replica_phase_margin holds it at 45 deg or more (68.5 to
       75.2 deg at tt, ss and ff in both ranges on the schematic bias with the
       extracted core, `signoff sim signoff/keivo.toml loop --corner
       tt,ss,ff`). Startup at every corner shows the settled common mode.
   * - G3
     - The replica's error pair has its gates at VCM = 0.55 V. At ss, 1.08 V,
       -40 C a pair in moderate inversion would push its tail into triode,
       BCM would stop high and the output common mode about 59 mV low.
     - degrades margin
     - The pair is an NMOS pair of 8 um by 1 um on a BN tail. The replica
       error on the otacm operating point was -2.1 to -0.6 mV over nine supply
       and temperature points in both ranges, ss at 1.08 V and -40 C
       included.
     - startup at ss in both ranges; the crossed start-up runs.
   * - G4
     - The replica's mismatch reaches the output common mode one for one; a
       rough 3 sigma is 12 to 18 mV, the size of the systematic error that the
       replica removed.
     - cover gap
     - With 30 mismatch seeds at tt on the otacm deck the output common-mode
       error went from a mean of -12.1 mV and a sigma of 6.1 mV to -0.1 mV and
       5.9 mV in the fast range, so the spread was there before the replica
       and the mean is now centred. No row judges it with mismatch.
     - otacm prints out_cm_error_mv for every sample; listed in
       signoff/pending (output-cm-mismatch).
   * - G5
     - The cuts named in the plan give 456 to 500 CPU minutes, 57 to 62
       minutes on 8 cores, not clearly under 60.
     - costs CI time
     - The CI wall time of this release is measured and recorded in the
       README with each bench's minutes.
     - CI wall time in the README.

The reviewer found no fault in the power with the replica (about 4.1 mW fast
and 1.15 mW slow), the replica's start-up from BCM at either rail, the merged
fingers without mismatch (operating point, AC and noise), the 1 mV threshold
bins, the shield's clock coupling (about 6.6 mV for the worst uncancelled
1 fF) or the removal of rshunt. It did not check the 200 ps LATCH spacing at ff
and ss against a tight reference, the start-up time-point window against every
corner, or falling CLK edges, which the start-up deck does not force.

Review of the model and logic cut
---------------------------------

The changes of this cut (the last section of the plan changes note) were given,
with the specification and the plan, to a reviewer who had no part in them and
worked by hand, without simulations or code.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - M1
     - The tail is written as the step's error less what the main pole
       leaves. Read as a shortfall, a residue that ends beyond its final value
       gives the tail the wrong sign: at ss fast the factor becomes 0.99704
       against the transistors' 1.0014, a 0.44% miss.
     - blocks a row if built so
     - The bench takes the error signed, positive beyond the final value, and
       the tail is that error plus exp(-t/tau), with the same window in the
       step run and in the model. The plan changes note now says so.
     - tests/test_model.py (tails of both signs and a single pole); model
       bench at every corner and range.
   * - M2
     - The core keeps about 0.05% of the previous residue at ss. On a ramp
       that raises the fitted slope by the same amount, which the model does
       not carry, so a quarter of the 0.2% model-gain budget goes to a known
       bias.
     - costs margin
     - Accepted. The memory stays in the transistor gain, as in the ramp
       bench's figure, and the first conversion of each segment is dropped.
       The model-gain figures with the tail are in the README.
     - model_gain at every corner and range.
   * - M3
     - The planted ladder fault also moves the thresholds, and a segment near
       the middle of the ladder would fail the threshold row as well as the
       model's SNDR.
     - minor
     - Accepted. The fault is a slip on the top segment; it moves the model's
       SNDR past its limit, which is what the fault must show, and a fault
       entry runs only the row that it names.
     - The fault run of spec:sndr at ss fast.
   * - M4
     - With a free-running window, a DITHER_EN return early in a window leaves
       a partial sum (0.75 of the gain) inside the accepted range of 2 to 6.
     - blocks gec_bench if built so
     - Not the case in gec.sv: a low delayed enable clears the count with the
       accumulator, so the window restarts on the return, and the first whole
       window after it is dropped.
     - gec_bench, dither off and enable toggled.
   * - M5
     - If the enable delay resets to off, the first window after reset is
       dropped as a dither return, and a 2^22-sample model run measures SNDR
       at the reset gain of 4.
     - blocks sndr if built so
     - Not the case: reset marks the history unknown, the first three codes
       are neither summed nor given a dither term, and the first window after
       reset counts. The model bench's GEC estimate is 0.05% from the model's
       gain at ss fast.
     - gec_reset; gec_bench reset mid-run; model.gec_error_pct.
   * - M6
     - The model bench at ss fast also runs the block runs, the thresholds and
       the noise, so it takes 20 to 24 minutes and adds 40 to 64 CPU minutes
       to CI with the flow and the model fault.
     - costs CI time
     - The measured minutes of each bench and the CI wall time are in the
       README. CI time stays listed in signoff/pending.
     - CI wall time in the README.
   * - M7
     - The new reciprocal reaches the rebuild about 40 clocks after the window
       closes, so a record that starts at sample 2^22 holds about 40 samples
       rebuilt at the reset gain.
     - minor
     - The model bench now records its window from sample 2^22 + 64.
     - model.sndr_db, gec_benefit_db.
   * - M8
     - A stuck estimate at 4 passes the bench's 1.92% tolerance at gains from
       3.923 to 4.077.
     - minor
     - The bench runs a gain of 3.85, 3.9% from 4, and checks every estimate
       bit for bit against its reference correlator. The planted dither-delay
       fault gives 11 failures.
     - gec_bench and its fault.
   * - M9
     - The three-clock latency is checked against the model only; a slip
       against the transistor stage's alignment would stay green.
     - minor
     - The latency is a parameter of gec.sv and belongs to the backend that
       follows the stage. The stage bench checks its recorded dither bits
       against the LFSR's own sequence.
     - stage (dither check); gec_bench.

The reviewer found the estimator arithmetic, the divider and its hand-over, the
dither timing in the stage, the SNDR budget, the choice of fault, the absence
of slewing on full steps and the finite-gain term sound. For the replica loop it
asked for one run in PH2 to show that PH1 is the worse phase. With the replica
loop broken in PH2 instead (scratch copies of the loop bench's deck), the margin
was 86.9 deg at tt fast and 86.1 deg at ff slow, against 72.8 and 68.5 deg in
PH1.

Review of the feedback reset cut
--------------------------------

A fault was found outside the locked corners, and its fix (the last section of
the plan changes note) was given, with the specification and the plan, to a
reviewer who had no part in it and worked by hand. H1 is the fault, H2 to H4
the reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - H1
     - At ss, 1.08 V, 105 C the 4 um Cf reset leaves 0.15% of the previous
       residue on Cf: core ramp line error 0.653 mV.
     - blocks residue_linearity
     - Four times the width: 0.197 mV.
     - residue_linearity in signoff/keivo_hot.toml.
   * - H2
     - Taking a 0.65 V threshold at ss, -40 C, the wider reset would still
       leave about 1% of the previous residue cold.
     - blocks residue_linearity if so
     - Not borne out: the 1 um device's threshold is far below the
       short-channel one. On the extracted core at ss, -40 C the memory of
       a 500 mV step fell from 0.30 to 0.15 mV with the wider reset (design
       note on the feedback reset).
     - residue_linearity at ss.
   * - H3
     - A configuration of kind models might judge the schematic core.
     - minor
     - signoff/keivo_hot.toml names the drawn core's extraction as
       signoff/keivo.toml does, and the datasheet labels the row so.
     - the configuration file.
   * - H4
     - The plan's CI time table is out of date, and the new ramp run adds
       about 4 minutes on 8 cores.
     - minor
     - The measured minutes are in the README and the design note on CI time.
     - CI wall time in the README.

The reviewer found the wider switch sound at 105 C, in stress at ff, 1.32 V,
in charge injection (the summing node floats from PH1E on and the OTA drives
the plate in PH2), in junction load and in leakage. It asked for the dither
hold switches to be checked cold. Each is 3 um by 1 um on a 75 fF plate, about
a third of the time constant of the old 4 um reset on 300 fF, worked out from
the sizes and not simulated on its own.
