# keivo

keivo is the first stage of a pipelined ADC for IHP SG13G2, delivered as hard IP for the receive-monitor path of an optical-link chip. It samples a 1.0 Vpp differential input, resolves it into nine levels with a flash of eight comparators, and hands a gain-of-4 residue to the next stage at 20 MS/s, or at 5 MS/s in a low-power range (pin FAST). A one-bit pseudo-random dither of a quarter flash step rides on the residue, so that background gain error correction (GEC) can measure the true interstage gain by correlation and rescale the residue. The amplifier therefore runs without gain boosting.

Every block is hand-written SPICE on sg13_lv transistors, cap_cmim capacitors and rppd resistors, one block a file in `cells/`.

## Block diagram

```
              +-----------+  GATEP/GATEN (boosted)
 INP/INN ---->| bootstrap |------------------+-------------------+
         |    +-----------+                  |                   |
         |                                   v                   v
         |    +-------------------------------+     +-------------------------+
         +--->| flash: ladder + 8 comparators |---->| mdac: 8+8 units, dither |----> OUTP/OUTN
         |    +-------------------------------+ D   | unit, Cf, DAC drivers,  |      (residue, G = 4)
         |                 ^                   [7:0]| ota + cmfb              |
         +-----------------|--------------------------->                    |
                           |                        +-------------------------+
 CLK, FAST --> phases --> PH1 PH1E PH2 LATCH DACEN       ^           ^
 IREF, FAST --> bias --> BIASP (preamps), BP BPC BNC BN BCM (ota, cmfb)
 DITHER, DITHER_EN --> latched in mdac while PH1 is high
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
| OUTP, OUTN | out | Residue, valid at the end of PH2 |
| D0..D7 | out | Thermometer code, latched; Dm is high above threshold m (-437.5 mV for D0 up to +437.5 mV for D7) |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by the CI run of commit 06f42b1 on 2026-12-19 (`.ci/run`, `signoff run signoff/keivo.toml`), unless the run column names another. Noise is at 105 C, as the row asks; the others are at the corner's own temperature. The verdict of that run is SIGNOFF OPEN: the rows marked open stand in `signoff/pending` with their reasons.

| Row | Limit | Corner, range | Figure | Status |
|---|---|---|---|---|
| ota_phase_margin | at least 55 deg | tt fast / slow | 79.8 / 72.1 deg | met |
| | | ss fast / slow | 82.5 / 70.8 deg | met |
| | | ff fast / slow | 73.8 / 70.3 deg | met |
| cm_phase_margin | at least 45 deg | tt, ss, ff, both | 107.8 to 113.5 deg | met |
| input_noise | at most 180 uV | tt fast / slow | 164.7 / 164.8 uV | met |
| | | ss fast / slow | 158.5 / 157.7 uV | met |
| | | ff fast / slow | 175.1 / 174.2 uV | met |
| flash_threshold (5 samples) | at most 25 mV | tt fast / slow | 11.25 / 9.25 mV | met |
| | | ss fast / slow | 6.75 / 8.75 mV (one slow sample stopped) | open |
| | | ff fast / slow | 29.25 / 25.25 mV | open |
| ota_stage2_current (5 samples, project row) | 0.3 to 0.7 | tt | 0.47 to 0.53 | met |
| | | ss, ff, in `signoff sim signoff/keivo.toml otacm --corner ss,ff` | 0.39 to 0.53 | met |
| ota_offset (5 samples, project row) | +-2 mV | tt | -0.93 to 1.57 mV | met |
| | | ff fast, in `signoff sim ... otacm --corner ss,ff` | 2.44 mV in one sample | open |
| startup | at most 20 mV | ff fast / slow | 10.1 / 0.4 mV | met where measured |
| | | ss fast | 8.2 mV | met where measured |
| | | tt fast, tt slow, ss slow | run stopped | open |
| stage_typical, stage_corners | at least 62 dB | ff slow | 14.3 dB, fitted gain 2.87 | open |
| | | tt, ss both, ff fast | run stopped | open |
| power_fast, power_slow | 6 mW, 2 mW | tt | run stopped | open |
| device_stress (project row) | at most 1.5 V | ff slow | 1.375 V | met where measured |
| dac_gating (project row) | 0 | ff slow | 0 | met where measured |
| interstage_gain | 3.85 to 4.02 | ff fast | 3.81 | open |
| | | tt, ss both, ff slow | run stopped | open |
| residue_linearity | at most 0.5 mV | ff fast | 33.5 mV (segment 0) | open |
| | | tt fast, ss fast | run stopped | open |

Earlier whole-stage runs of the same benches, before the last OTA and bootstrap changes, gave at tt fast 66.5 dB with a fitted gain of 3.989, 2.30 mW, a worst device voltage of 1.487 V and no DAC switch on before DACEN (`signoff sim signoff/keivo.toml stage --corner tt --at fast_range=1`, run on the working tree between commits 46a9909 and 14ad1b4), and at ff fast 41.7 dB with a fitted gain of 3.86.

Most whole-stage runs stop with "timestep too small" a few hundred picoseconds after a LATCH edge. Runs with ideal ladder resistors go through, so the rppd model is the suspect (design note on whole-stage runs stopping at LATCH), and it is the first thing to mend. The model, the GEC logic, the flow, the MDAC layout and the datasheet are not built yet.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a run ends in SIGNOFF OPEN, which is not a sign-off.

`signoff/keivo.toml` (kind models) judges the transistor benches at tt, ss and ff in both ranges; it includes `signoff/keivo.limits.toml`, a locked copy of the specification's limits, and adds the project's own rows. `signoff/pending` lists every row not met yet with its best figure, and every part of the specification not built yet.

## Use

| Target | What it does |
|---|---|
| `make sim CORNER=tt RANGE=fast` | The whole stage in ngspice with a -1 dBFS sine; code, dither and residue of each conversion go to `build/sim/stage_tt_fast.csv` |
| `make sim CORNER=ss VDD=1.08 TEMP=-40 RANGE=slow` | The same at another corner, supply and temperature |
| `make test` | pytest of the measurement code |
| `make signoff` | `signoff run signoff/keivo.toml` |

`make layout drc lvs pex`, `make gec` and `make datasheet` are not built yet (see `signoff/pending`).

The tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (for the PN generator under `d_cosim`), Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`. `.ci/run` installs the Python packages and Debian's make and patch, builds the PN generator, runs `make test`, prints the pending list and signs off every configuration.

## Benches

| Bench | What it runs | Figures | Runs in CI | Minutes a run in CI |
|---|---|---|---|---|
| stage | Whole stage, two overrange cycles, then a 64-sample -1 dBFS coherent sine (bin 29); PN dither from `rtl/dither_lfsr.sv` under Icarus through `d_cosim` and a CMOS driver | stage.sndr_db (rebuild fitted with the gain), stage.gain_fit, stage.power_mw, stage.stress_v, stage.dac_early | 3 corners x 2 ranges | up to 44 (mean 20, most stopped early) |
| ramp | Whole stage, dither off, 128-sample ramp fast, 64 slow | ramp.gain, ramp.line_error_mv | 3 x 2 | up to 22 (most stopped early) |
| thresholds | Eight comparators with their own inputs on one ladder, successive approximation in one ngspice session | thresholds.error_mv and each threshold | 3 x 2 x 5 samples | 2.2 (3.1 at most) |
| loop | MDAC held in PH2, loops broken at FBP/FBN and CMO/CMI | loop.pm_deg, loop.cm_pm_deg, loop.ugf_mhz, loop.dc_gain_db | 3 x 2 | 0.3 |
| noise | MDAC in PH2, .noise plus the sampled kT/C terms of the plan's noise table | noise.input_uv and each term | 3 x 2 at 105 C | 0.4 |
| startup | Whole stage, VDD ramped from zero in 100 ns, clock running | startup.cm_error_mv | 3 x 2 | up to 17.5 |
| otacm | OTA and bias with mismatch | otacm.stage2_ratio, otacm.offset_mv | 3 x 2 x 5 samples | under 0.1 |

The CI run of commit 06f42b1 took 3824 s (64 minutes) on 8 cores, with most whole-stage runs stopping early and other simulations sharing the machine; it ran the otacm rows at tt only, and they now run at every corner. A 64-sample stage run that goes through takes about 24 minutes and a 128-sample ramp about twice that, so CI will take over an hour once the runs stop failing; the 45-minute aim is not met (design review P1).

## Files

| Folder | Contents |
|---|---|
| cells/ | One block a file: bootstrap, comparator, ladder, flash (parent), mdac with ota and cmfb, bias, phases, stage (parent) |
| benches/ | ngspice decks and the Python measurement scripts that they call |
| rtl/ | PN generator of the dither |
| signoff/ | Configuration, locked limits, pending list |
| tests/ | pytest of the measurement code, cases/ and fixtures/ |
| doc/ | Design review table and design notes |
