# keivo

keivo is the first stage of a pipelined ADC for IHP SG13G2, delivered as hard IP for the receive-monitor path of an optical-link chip. It samples a 1.0 Vpp differential input, resolves it into nine levels with a flash of eight comparators, and hands a gain-of-4 residue to the next stage at 20 MS/s, or at 5 MS/s in a low-power range (pin FAST). A one-bit pseudo-random dither of a quarter flash step rides on the residue, so that background gain error correction (GEC) can measure the true interstage gain by correlation and rescale the residue. The amplifier therefore runs without gain boosting.

Every block is hand-written SPICE on sg13_lv transistors, cap_cmim capacitors and rppd resistors, one block a file in `cells/`. The MDAC core (capacitor array, switches, OTA and CMFB) is drawn in Magic from the kit's device generators by `layout/mdac.tcl`, and every bench simulates its extraction. The benches take Magic's netlist with the parallel fingers of each device merged into one instance of m single fingers (`layout/merge.py`), which is the same circuit with a third fewer MOS instances in the stage (design note on the extracted core's fingers).

## Block diagram

```
              +-----------+  GATEP/GATEN (boosted)
 INP/INN ---->| bootstrap |------------------+-------------------+
         |    +-----------+                  |                   |
         |                                   v                   v
         |    +-------------------------------+     +-------------------------+
         +--->| flash: ladder + 8 comparators |---->| mdacdrive: DAC drivers, |
         |    +-------------------------------+ D   | phase complements,      |
         |                 ^                   [7:0]| dither latches          |
         |                 |                        +------------+------------+
         |                 |                                     | switch gates
         |                 |                        +------------v------------+
         +-----------------|----------------------->| mdac (drawn): 8+8 units,|----> OUTP/OUTN
                           |                        | dither unit, Cf, ota,   |      (residue, G = 4)
                           |                        | cmfb                    |
                           |                        +-------------------------+
 CLK, FAST --> phases --> PH1 PH1E PH2 LATCH DACEN
 IREF, FAST, VCM, VCMI --> bias --> BIASP (preamps), BP BPC BNC BN (ota), BCM (cmfb, from an OTA half-circuit replica)
 DITHER, DITHER_EN --> latched in mdacdrive while PH1 is high
 REFP, REFN, VCM, VCMI from the bench
```

The residue is `Vres = G (Vin - k Vref/4 - r Vref/16)` with k = (comparators high) - 4 and r = +1 or -1 the dither bit (0 with the dither off).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| INP, INN | in | Differential input, 1.0 Vpp full scale around VCM |
| CLK | in | Sample clock, 20 MHz (FAST = 1) or 5 MHz (FAST = 0), 50% duty |
| FAST | in | Range pin |
| DITHER, DITHER_EN | in | Dither bit and enable, latched while PH1 is high; a bit launched at the rising CLK edge belongs to the sample taken in that cycle |
| REFP, REFN, VCM, VCMI | in | 0.80 V, 0.30 V, 0.55 V, 0.25 V |
| IREF | in | 10 uA into the bias generator |
| OUTP, OUTN | out | Residue. The next stage must take it at least 0.3 ns before the 50% point of PH2's fall, where the stage, ramp and start-up benches read it; a sample at the fall reads the gain several percent high (design note on the residue at the end of PH2). PH2 falls 0.37 ns after the 50% point of the rising CLK edge at ff, the earliest corner, 0.46 ns at tt and 0.64 ns at ss (stage bench records of both ranges in `.ci/run` on a clean clone of 566f8ee, clock source with 100 ps edges through 50 ohm) |
| D0..D7 | out | Thermometer code, latched; Dm is high above threshold m (-437.5 mV for D0 up to +437.5 mV for D7) |
| VDD, VSS | supply | 1.08 to 1.32 V |

The references and IREF are made from VDD on the chip and must never stand above VDD, at power-up too. A reference ahead of VDD forward-biases the wells of the REFP switches. The start-up bench ramps them with VDD, through 1 ohm of supply resistance.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 566f8ee on 2026-12-21 (87 minutes on 8 cores), which differs from this release in documents, the pending list, the datasheet generator and comments, not in any circuit, bench deck or limit. "Extracted" means the MDAC core is its Magic extraction (fingers merged into multiplied instances) and the other cells are schematics with junction areas and wire estimates; "schematic" means every cell is a schematic; "model" is the real-number stage and "logic" the GEC logic. The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 105 C, bcs passives), and ss_hot (ss devices, 1.08 V, 105 C, wcs passives) for the core ramp; noise is at 105 C, as its row asks. The noise figure is an estimate from .noise on the extracted core plus the sampled kT/C terms, not a transient noise result, and the stage figures are noiseless, since devices are silent in transient. The datasheet (`doc/datasheet.md`) lists every value of the same run by corner.

| Row | Limit | Figures, tt / ss / ff | Source |
|---|---|---|---|
| stage_typical, stage_corners | at least 62 dB | fast 71.44 / 70.99 / 71.65 dB; slow 81.35 / 82.53 / 80.56 dB | extracted |
| interstage_gain | 3.85 to 4.02 | fast 3.997 / 4.003 / 3.992; slow 3.997 / 3.995 / 3.996 | extracted |
| residue_linearity | at most 0.5 mV | fast 0.035 / 0.416 / 0.018 mV | extracted |
| residue_linearity, interstage_gain at ss_hot (signoff/keivo_hot.toml) | at most 0.5 mV; 3.85 to 4.02 | fast 0.197 mV; 4.008 | extracted |
| ota_phase_margin | at least 55 deg | fast 72.4 / 74.8 / 65.3 deg; slow 64.2 / 64.2 / 61.9 deg | extracted |
| cm_phase_margin | at least 45 deg | fast 104.2 / 95.2 / 107.5 deg; slow 106.7 / 99.3 / 108.9 deg | extracted |
| flash_threshold (5 samples, shared input) | at most 25 mV | fast 4 to 9 / 5 to 7 / 6 to 13 mV; slow 4 to 7 / 5 to 7 / 5 to 9 mV | schematic |
| input_noise | at most 180 uV | fast 165.8 / 157.7 / 176.0 uV; slow 165.0 / 157.1 / 175.1 uV | extracted, estimate |
| power_fast, power_slow | 6 mW, 2 mW | tt 4.11 mW fast, 1.12 mW slow | extracted |
| startup | at most 20 mV | fast 4.35 / 0.42 / 8.09 mV; slow 1.74 / 1.25 / 2.76 mV | extracted |
| sndr | at least 62 dB | ss fast 66.86 dB | model |
| model_gain | at most 0.2% | fast 0.032 / 0.060 / 0.046%; slow 0.044 / 0.117 / 0.062% | model against extracted |
| gec_bench, gec_reset | 0 failures, 0 unknown outputs | 0, 0 | logic |
| gec_setup_slack, gec_hold_slack, gec_routing | at least 0 ns, 0 violations | 31.28 ns (slow Liberty), 0.095 ns (fast Liberty), 0 | logic, OpenROAD flow |
| gec_estimate (stretch) | at most 0.2% | ss fast 0.016% | model |
| gec_benefit (stretch) | at least 10 dB | ss fast 22.50 dB | model |
| device_stress (project row) | at most 1.5 V | fast 1.240 / 1.239 / 1.371 V; slow 1.240 / 1.254 / 1.370 V | extracted |
| stage_peak_residue (project row) | at most 500 mV | fast 377.1 / 378.3 / 375.2 mV; slow 375.2 / 375.2 / 374.0 mV | extracted |
| ramp_peak_residue (project row) | at most 500 mV | fast 346.8 / 347.4 / 346.4 mV; slow 337.3 / 337.0 / 337.2 mV | extracted |
| code_margin (project row) | at least 0.2 ns | fast 0.80 / 0.99 / 0.68 ns; slow 1.45 / 1.34 / 1.21 ns | extracted |
| ota_stage2_current (project row, 5 samples) | 0.3 to 0.7 | 0.437 to 0.583 over all corners and ranges | schematic OTA |
| ota_offset (project row, 5 samples) | +-2 mV | -1.01 to 2.17 mV; missed at ff fast, sample 2 (2.17 mV), pending with three recorded attempts (design note on the input pair length) | schematic OTA |
| replica_phase_margin (project row) | at least 45 deg | fast 72.8 / 75.3 / 69.4 deg; slow 70.2 / 72.6 / 68.6 deg | extracted core, schematic bias |
| startup_differential (project row) | at most 20 mV | 0.005 to 0.121 mV | extracted |
| mdac drc, lvs, pex and its phase margin row (signoff/mdac.toml) | clean, match, at least 55 deg | SIGNOFF PASS, about 201,000 um2 | layout, extracted |
| Planted faults | each fails its row | 3 of 3 in signoff/keivo.toml, 1 of 1 in signoff/mdac.toml | |

In the fast range the first recorded sample of each stage record sets most of its error. The deck starts its sine about 0.5 ns before that sample is taken, so the sample follows a slope discontinuity of the source, and the deck has not been changed yet (`signoff/pending`). Without that sample the same records give 82.38 / 75.12 / 87.43 dB (tt / ss / ff). The sample moved when the Cf reset switches were widened, and with it the fast-range figures, from 73.22 / 63.03 / 75.04 dB in the previous release (design note on the feedback reset).

The crossed corners (ff at 1.08 V and 105 C; ss at 1.08 V and -40 C with bcs passives; ff at 1.32 V and 105 C with wcs passives) are run outside CI by `make crossed`, and every row is met there. A fourth crossing, ss devices at 1.08 V and 105 C, missed residue_linearity on the core ramp before the Cf reset switches were widened, and its core ramp now runs in CI from `signoff/keivo_hot.toml` (design note on crossed corners).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a run ends in SIGNOFF OPEN, which is not a sign-off.

- `signoff/keivo.toml` (kind models) judges the transistor benches at tt, ss and ff in both ranges. It includes `signoff/keivo.limits.toml`, a locked copy of the specification's limits, and adds the project's own rows and three planted faults: one in the OTA, one in the ladder that moves the model's SNDR, and one in the GEC logic. The drawn MDAC core enters through its layout, so every bench simulates its extraction.
- `signoff/keivo_hot.toml` (kind models) runs the core ramp once more, in the fast range with slow transistors at 1.08 V and 105 C and the ss corner's passives, and judges residue_linearity and interstage_gain there. The locked corners put slow transistors at -40 C only, while the Cf reset switches are weakest hot (design note on the feedback reset). Its limits are the specification's, written out in the file, since no locked copy covers this corner.
- `signoff/mdac.toml` (kind analog) checks the drawn core alone: drc, lvs, pex, the locked row on its phase margin and a planted layout fault. It includes `signoff/mdac.limits.toml`, also a locked copy.
- `signoff/pending` lists every row not met yet with its best figure, every part of the specification not built yet, and the bench and cover items still open.

## Set-up and use

On a fresh Debian machine with the tools below, `sh setup.sh` installs what the build, the tests and the benches need (Debian's make and patch, and the Python packages of `requirements.txt`). `make test` is the test command. `.ci/run` calls both, builds everything, prints the pending list and signs off every configuration.

| Target | What it does |
|---|---|
| `make build` | The dither bit file from `rtl/dither_lfsr.sv` under Icarus, and the MDAC core layout |
| `make test` | pytest of the measurement code |
| `make sim CORNER=tt RANGE=fast` | The whole stage in ngspice with a -1 dBFS sine; code, dither and residue of each conversion go to `build/sim/stage_tt_fast.csv` |
| `make sim CORNER=ss VDD=1.08 TEMP=-40 RANGE=slow` | The same at another corner, supply and temperature |
| `make layout drc lvs pex` | Draws the MDAC core into `build/layout/mdac.gds` and runs the checks of `signoff/mdac.toml` |
| `make signoff` | `signoff run signoff/keivo.toml` |
| `make gec` | The GEC bench, the reset test and one run of the model top with its defaults |
| `make flow` | The GEC logic through the OpenROAD flow |
| `make datasheet RUN="..."` | `doc/datasheet.md` and its plots from the last `signoff run` of each stage configuration, in `build/signoff/keivo` and `build/signoff/keivo_hot`, naming that run |
| `make crossed` | The short benches at crossed corners of process, supply, temperature and passives (`signoff/crossed/keivo-crossed.toml`), run outside CI and recorded in the design note on crossed corners |


The tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic for the layout, Icarus Verilog, Yosys and OpenROAD with the stock flow under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`.

The dither bits of the transistor benches come from `rtl/dither_lfsr.sv` run in Icarus at build time and are driven into DITHER through a CMOS buffer. The LFSR does not act inside the ngspice run, because d_cosim advanced it again on every rejected time step. Every stage run checks its recorded bits against the LFSR's own sequence.

## Benches

| Bench | What it runs | Figures | Runs in CI | Minutes a run |
|---|---|---|---|---|
| stage | Whole stage, two overrange cycles, then a 64-sample -1 dBFS coherent sine (bin 29), PN dither from the LFSR through a CMOS buffer | stage.sndr_db (rebuild fitted with the gain, clipped at +-0.5 V), stage.gain_fit, stage.power_mw, stage.stress_v, stage.peak_residue_mv, stage.code_margin_ns | 3 corners x 2 ranges | 26.4 to 27.0 fast, 33.4 to 34.6 slow |
| ramp | MDAC core with its bootstraps, phase generator and bias, codes from bench drivers with thresholds 25 mV off in turn, comparator loads on GATEP, GATEN and LATCH, dither off; 128 samples fast, 64 slow | ramp.gain, ramp.line_error_mv, ramp.peak_residue_mv | 3 x 2, and once fast at ss_hot | 26.4 to 31.1 fast (30.1 at ss_hot), 17.7 to 22.8 slow |
| thresholds | Eight comparators on one ladder, successive approximation in one ngspice session (eight steps over +-128 mV), then a pass with one shared input (three steps over +-4 mV), 1 mV bins | thresholds.error_mv (shared input), error_own_mv, kick_mv | 3 x 2 x 5 samples | 2.6 to 4.4 |
| loop | MDAC held in PH2, loops broken at FBP/FBN and CMO/CMI; then in PH1, the BCM replica loop broken at BCM/BCMR | loop.pm_deg, loop.cm_pm_deg, loop.ugf_mhz, loop.dc_gain_db, loop.replica_pm_deg | 3 x 2 | under 0.5 |
| noise | MDAC in PH2, .noise plus the sampled kT/C terms | noise.input_uv and each term | 3 x 2 at 105 C | under 0.5 |
| startup | Whole stage, VDD and the references ramped from zero in 100 ns through 1 ohm, clock running, mid-scale input, time points forced through the ramp and around each rising CLK edge | startup.cm_error_mv, startup.diff_error_mv | 3 x 2 | 12.2 to 12.5 fast, 4.3 to 4.7 slow |
| otacm | OTA and bias with mismatch, common-mode feedback closed at DC | otacm.stage2_ratio, otacm.offset_mv | 3 x 2 x 5 samples | under 0.1 |
| model | Block runs for the model's parameters (loop gain, closed-loop step, phase timing, capacitors, OTA offset; thresholds and noise at ss fast), the MDAC core's gain from ten conversions, then the real-number stage with the GEC logic in Icarus (2^22 converging samples and a 2^14-point window at ss fast) | model.gain_error_pct, model.sndr_db, model.gec_error_pct, model.gec_benefit_db and every parameter | 3 x 2 | 2.9 to 3.8, 12.8 at ss fast |
| gec | The stage model and the GEC logic with 2^16-sample windows: gains 3.85, 4.00 and 4.02, dither off, enable toggled, reset in mid-run, every estimate against a reference correlator | gec.failures | once | 1.3 |
| reset | The GEC logic alone in Icarus, every output checked for unknowns from the first reset on | reset.unknown_outputs | once | under 0.1 |
| flow | rtl/gec.sv through the stock OpenROAD flow at 50 ns, then timed with the slow and fast Liberty and a 5% derate | flow.setup_slack_ns, flow.hold_slack_ns, flow.violations | once | 8.8 (two threads) |

Every transient deck runs trapezoidal integration at reltol 5e-4 with KLU and forces a time point every 200 ps around each LATCH edge (design note on the LATCH time step). The minutes are wall times of single runs in the CI run named under Results, with every core busy. That CI run took 87 minutes (5246 s) on 8 cores: 69.9 minutes of rows of signoff/keivo.toml, then 17.1 minutes of its faults, with signoff/keivo_hot.toml (30.2 minutes) and signoff/mdac.toml on one core each beside it. This is over the 60 minutes that the corners need and the 30-minute aim, and stays listed in `signoff/pending` (design note on CI time).

## Files

| Folder | Contents |
|---|---|
| cells/ | One block a file: bootstrap, comparator, ladder, flash (parent), mdac (drawn core) with ota and cmfb, mdacdrive, bias, phases, stage (parent) |
| layout/ | Magic Tcl that draws mdac from the kit's generators, the EXTBlock step for the rppd and the picture script |
| benches/ | ngspice decks, the bench drivers and breakpoint source, the dither bit generator, and the Python measurement scripts |
| rtl/ | PN generator of the dither and the GEC correlator |
| model/ | Real-number stage with the ideal 10-bit backend |
| flow/ | The OpenROAD flow configuration and its script |
| signoff/ | Configurations, locked limits, pending list, and the crossed-corner configuration run outside CI |
| tests/ | pytest of the measurement code, cases/, fixtures/ and the planted faults in faults/ |
| doc/ | Datasheet and its generator, design review table, plan changes, design notes, the layout picture |
