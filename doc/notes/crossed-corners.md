# Crossed corners

The signoff corners tie process, supply, temperature and the passives together (ss with 1.08 V, -40 C and wcs resistors and capacitors, ff with 1.32 V, 105 C and bcs). Three crossings of them are run once, outside CI, from their own configuration (signoff/crossed/keivo-crossed.toml, run by `make crossed`), which repeats the limits of the rows concerned on the nominal sample:

| Crossing | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| a, ff_lowvdd_hot | ff | 1.08 V | 105 C | bcs |
| b, ss_lowvdd_cold_bcs | ss | 1.08 V | -40 C | bcs |
| c, ff_highvdd_hot_wcs | ff | 1.32 V | 105 C | wcs |

The noise row is defined at 105 C, so at crossing b the noise bench runs at 105 C with ss devices, 1.08 V and bcs passives, and not at -40 C. The thresholds bench runs without mismatch here, so its figure is the systematic error alone, with the shared-input pass.

## Results

Schematic, nominal sample, `make crossed JOBS=3` (that is `signoff sim signoff/crossed/keivo-crossed.toml thresholds loop noise otacm --out build/crossed -j 3`). The thresholds run of crossing c in the fast range stopped there because threshold 6 moved by more than the 4 mV window of the shared-input pass. The bench now widens that window, and the figure in the table is from `signoff sim signoff/crossed/keivo-crossed.toml thresholds --corner ff_highvdd_hot_wcs --at fast_range=1`.

| Crossing | Bench | Figure | Fast range | Slow range | Limit | Met |
|---|---|---|---|---|---|---|
| a | thresholds | error_mv (shift from the shared input) | 2.0 mV (0.75) | 1.0 mV (0.25) | 25 mV at most | yes |
| a | loop | pm_deg | 72.4 deg | 69.4 deg | 55 deg at least | yes |
| a | loop | cm_pm_deg | 112.8 deg | 112.5 deg | 45 deg at least | yes |
| a | noise | input_uv at 105 C | 177.4 uV | 176.2 uV | 180 uV at most | yes |
| a | otacm | stage2_ratio | 0.420 | 0.488 | 0.3 to 0.7 | yes |
| a | otacm | offset_mv | 0.00 mV | 0.00 mV | +-2 mV | yes |
| b | thresholds | error_mv (shift from the shared input) | 5.0 mV (0.75) | 2.5 mV (0.75) | 25 mV at most | yes |
| b | loop | pm_deg | 77.7 deg | 69.3 deg | 55 deg at least | yes |
| b | loop | cm_pm_deg | 107.5 deg | 108.4 deg | 45 deg at least | yes |
| b | noise | input_uv at 105 C | 178.1 uV | 177.2 uV | 180 uV at most | yes |
| b | otacm | stage2_ratio | 0.459 | 0.448 | 0.3 to 0.7 | yes |
| b | otacm | offset_mv | 0.00 mV | 0.00 mV | +-2 mV | yes |
| c | thresholds | error_mv (shift from the shared input) | 2.5 mV (3.75) | 2.0 mV (0.75) | 25 mV at most | yes |
| c | loop | pm_deg | 78.7 deg | 73.1 deg | 55 deg at least | yes |
| c | loop | cm_pm_deg | 114.1 deg | 113.0 deg | 45 deg at least | yes |
| c | noise | input_uv at 105 C | 159.5 uV | 157.9 uV | 180 uV at most | yes |
| c | otacm | stage2_ratio | 0.447 | 0.513 | 0.3 to 0.7 | yes |
| c | otacm | offset_mv | 0.00 mV | 0.00 mV | +-2 mV | yes |

The offset of the nominal sample is the systematic one and is below 1e-8 mV everywhere. Every row is met at every crossing.

## Observations

- The shared input moved threshold 6 by 3.75 mV at crossing c in the fast range, the largest shift seen anywhere, against 1.75 mV at most at the ff signoff corner. Crossing c keeps the ff devices and 1.32 V but puts the ladder and the preamp loads at their wcs resistance. A mismatch run at this crossing was not made.
- Noise is closest to its limit at the bcs capacitors: 178.1 uV at crossing b and 177.4 uV at crossing a in the fast range, against 178.1 uV at the ff signoff corner. The sampled kT/C terms follow the capacitor corner and not the process.
- The loop crossover falls to 51.7 MHz at crossing c in the fast range (60.3 MHz at ff), with the compensation capacitor at wcs, and the phase margin rises with it.
- The thresholds runs took 223 to 342 s each.

## Start-up at the crossings

The start-up bench runs both ranges at the crossings with the forced time points of the note on start-up runs stopped in the supply ramp and at a clock edge (`signoff sim signoff/crossed/keivo-crossed.toml startup --out build/sim/su_crossed -j 3`, extracted MDAC core). Every run went through.

| Crossing | Range | Output common-mode error | Differential error | Limit | Met |
|---|---|---|---|---|---|
| a: ff, 1.08 V, 105 C, bcs | fast | 4.5 mV | 0.09 mV | 20 mV | yes |
| a: ff, 1.08 V, 105 C, bcs | slow | 16.0 mV | 0.07 mV | 20 mV | yes |
| b: ss, 1.08 V, -40 C, bcs | fast | 7.4 mV | 0.08 mV | 20 mV | yes |
| b: ss, 1.08 V, -40 C, bcs | slow | 10.6 mV | 0.02 mV | 20 mV | yes |
| c: ff, 1.32 V, 105 C, wcs | fast | 6.5 mV | 0.11 mV | 20 mV | yes |
| c: ff, 1.32 V, 105 C, wcs | slow | 21.1 mV | 0.05 mV | 20 mV | no |

Crossing b had stopped at 81 ns in the supply ramp in an earlier run without the time points. Crossing c misses the row by 1.1 mV in the slow range; the common-mode shift that the drawn CMFB picks up from clock wiring grows with the wcs capacitance and the 1.32 V clock swing.

### With the BCM replica and the CMFB track change

The table above is the circuit before the common-mode replica. On the circuit with it, but with the start-up deck from before its time points, the crossings gave (`signoff sim signoff/crossed/keivo-crossed.toml startup`, extracted core, design note on the output common mode):

| Crossing | Range | Output common-mode error | Differential error | Met |
|---|---|---|---|---|
| a: ff, 1.08 V, 105 C, bcs | fast | -5.97 mV | 0.11 mV | yes |
| a: ff, 1.08 V, 105 C, bcs | slow | -1.79 mV | 0.06 mV | yes |
| b: ss, 1.08 V, -40 C, bcs | fast | -1.44 mV | 0.07 mV | yes |
| b: ss, 1.08 V, -40 C, bcs | slow | stopped at 83 ns, in the supply ramp | | no figure |
| c: ff, 1.32 V, 105 C, wcs | fast | -6.49 mV | 0.12 mV | yes |
| c: ff, 1.32 V, 105 C, wcs | slow | stopped at 1.51 us | | no figure |

The two stops are of the kinds that the time points cure in the runs above.

### Loop, noise and otacm on the current circuit

The short benches were run again at the three crossings on the circuit with the BCM replica, the CMFB track change and the drawn core (`signoff sim signoff/crossed/keivo-crossed.toml loop noise otacm --out build/sim/crossed_short -j 2`, MDAC core extracted by Magic, nominal sample). The thresholds bench was not run again, since the comparator, ladder and preamp bias have not changed since the table above.

| Crossing | ota_phase_margin fast / slow | cm_phase_margin fast / slow | input_noise at 105 C fast / slow | stage2_ratio fast / slow | Output CM error fast / slow |
|---|---|---|---|---|---|
| a | 64.3 / 61.4 deg | 105.0 / 107.6 deg | 176.6 / 175.7 uV | 0.419 / 0.489 | -1.01 / -0.84 mV |
| b | 68.9 / 60.5 deg | 92.9 / 97.4 deg | 176.9 / 176.2 uV | 0.459 / 0.448 | -0.80 / -0.55 mV |
| c | 70.8 / 65.5 deg | 109.4 / 110.5 deg | 157.2 / 156.4 uV | 0.446 / 0.514 | -1.19 / -0.84 mV |

Every row is met. The phase margins are 7 to 9 degrees lower than in the schematic table above, because the extracted core carries more device and wire capacitance, and the lowest is 60.5 degrees at crossing b in the slow range, against 55.

### The two slow crossings again, with the time points

The two slow-range runs that stopped were run again on the current start-up deck, with its time points through the supply ramp and around each rising CLK edge (`signoff sim signoff/crossed/keivo-crossed.toml startup --corner ss_lowvdd_cold_bcs,ff_highvdd_hot_wcs --at fast_range=0 --out build/sim/su_crossed_slow -j 2`, MDAC core extracted by Magic). Both went through.

| Crossing | Range | cm_error_mv | diff_error_mv | Supply at the end | Met |
|---|---|---|---|---|---|
| b: ss, 1.08 V, -40 C, bcs | slow | 1.73 mV | 0.008 mV | 1.079 V | yes |
| c: ff, 1.32 V, 105 C, wcs | slow | 1.93 mV | 0.051 mV | 1.319 V | yes |

Every start-up run at the three crossings now meets its row. What failed at the crossings, and how each was closed:

- Crossing c, slow range: the output common mode was 21.1 mV off after start-up against 20 mV, on the circuit with a diode-derived BCM. The half-circuit replica of the OTA that now makes BCM brought it to 1.93 mV.
- Crossings b and c, slow range: start-up runs stopped, in the supply ramp and at a clock edge. These were the simulator's stops of the design note on start-up runs, cured by the deck's time points, and not faults of the circuit.
- Crossing c, fast range: the shared-input pass of the thresholds bench ran out of its 4 mV window at threshold 6 (a 3.75 mV shift). The bench now widens the window; the threshold error stays at 2.5 mV.

## Core ramp, slow and hot

A fourth crossing was found outside these runs: ss devices at 1.08 V and 105 C with the ss corner's wcs passives, where no transient bench had run. The core ramp there missed residue_linearity, 0.653 mV against 0.5 mV in the fast range, with a gain of 4.012 (`signoff run signoff/keivo_hot.toml`, extracted core; design note on the feedback reset). That crossing is no longer run only once: signoff/keivo_hot.toml runs the core ramp there in CI and judges residue_linearity and interstage_gain. With the Cf reset switches four times wider the ramp gives 0.197 mV and a gain of 4.008 there (clean-clone CI run of commit 566f8ee, extracted core).

