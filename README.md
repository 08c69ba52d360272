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

RESULTS_TABLE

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

BENCH_TABLE

## Files

| Folder | Contents |
|---|---|
| cells/ | One block a file: bootstrap, comparator, ladder, flash (parent), mdac with ota and cmfb, bias, phases, stage (parent) |
| benches/ | ngspice decks and the Python measurement scripts that they call |
| rtl/ | PN generator of the dither |
| signoff/ | Configuration, locked limits, pending list |
| tests/ | pytest of the measurement code, cases/ and fixtures/ |
| doc/ | Design review table and design notes |
