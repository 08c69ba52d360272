"""Build doc/datasheet.md and its plots from the figures of one signoff run."""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sndr  # noqa: E402

VREF = 0.5

# Benches whose figures come from the model or the logic, not from a netlist
MODEL_BENCHES = {"model": "model", "gec": "logic", "reset": "logic", "flow": "logic (OpenROAD flow)"}

# Benches that simulate the drawn MDAC core from its extraction, with the other cells as
# schematics. signoff's values call every such run a schematic one, since most cells are.
EXTRACTED_CORE = {"stage", "ramp", "loop", "noise", "startup"}


class DatasheetError(RuntimeError):
    pass


def rows(config):
    """Every [[spec]] row of the configuration and the files that it includes, in file order."""
    table = tomllib.loads(config.read_text())
    found = []
    for include in ([table["include"]] if isinstance(table.get("include"), str) else table.get("include", [])):
        found += rows(ROOT / include)
    return found + table.get("spec", [])


def values(folder):
    """Figures of the run as {row: [(where, value, unit, netlist)]}."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values of a signoff run")
    table = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
            table.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not table:
        raise DatasheetError(f"{path}: no figures")
    return table


def source(spec, measured):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    kinds = sorted({netlist for _, _, _, netlist in measured})
    label = "extracted core" if bench in EXTRACTED_CORE else " and ".join(kinds)
    if bench == "noise":
        label += ", estimate from .noise plus sampled kT/C"
    return label


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def judged(spec, value):
    return spec.get("min", -np.inf) <= value <= spec.get("max", np.inf)


def worst(spec, measured):
    """The value furthest on the wrong side of the limit, or closest to it."""
    low, high = spec.get("min", -np.inf), spec.get("max", np.inf)
    margins = [min(value - low, high - value) for _, value, _, _ in measured]
    return measured[int(np.argmin(margins))]


def performance_table(specs, measured):
    lines = [
        "| Parameter | Limit | Worst | Where | Status | Source |",
        "|---|---|---|---|---|---|",
    ]
    missing = []
    for spec in specs:
        found = measured.get(spec["name"])
        if not found:
            missing.append(spec["name"])
            lines.append(f"| {spec['about']} | {limit_text(spec)} | | | not measured | |")
            continue
        where, value, unit, _ = worst(spec, found)
        kind = "stretch, " if spec.get("stretch") else ""
        status = kind + ("met" if all(judged(spec, v) for _, v, _, _ in found) else "missed")
        lines.append(f"| {spec['about']} | {limit_text(spec)} | {value:.4g} {unit} | {where} | {status} | {source(spec, found)} |")
    return lines, missing


def corner_table(tables):
    """One table of every figure of the (specs, measured) pairs, in their order."""
    lines = ["| Row | Where | Value | Source |", "|---|---|---|---|"]
    for specs, measured in tables:
        for spec in specs:
            for where, value, unit, netlist in measured.get(spec["name"], []):
                label = "extracted core" if spec["figure"].split(".")[0] in EXTRACTED_CORE else netlist
                lines.append(f"| {spec['name']} | {where} | {value:.5g} {unit} | {label} |")
    return lines


def run_folder(folder, bench, corner, fast):
    """The one run folder of a bench at a corner and range (nominal sample)."""
    pattern = f"{corner}_fast_range_{fast}*"
    found = sorted(path for path in (folder / "spec" / bench).glob(pattern) if "sample" not in path.name)
    if len(found) != 1:
        raise DatasheetError(f"{folder}/spec/{bench}/{pattern}: {len(found)} run folders, expected one")
    return found[0]


def read_csv(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size < 16:
        raise DatasheetError(f"{path}: {table.size} rows")
    return table


def plot_ramp(folder, out, pyplot):
    table = read_csv(run_folder(folder, "ramp", "tt", 1) / "conversions.csv")
    figure, axis = pyplot.subplots(figsize=(5, 3), dpi=100)
    for code in np.unique(table["code"]):
        chosen = table["code"] == code
        axis.plot(table["vin_v"][chosen] * 1e3, table["residue_v"][chosen] * 1e3, ".", markersize=3)
    axis.set_xlabel("Differential input (mV)")
    axis.set_ylabel("Residue (mV)")
    axis.set_title("Residue over the ramp, tt, 20 MS/s, extracted core", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def dbfs(samples):
    """Spectrum of a record in dB against a full-scale sine of +-0.5 V, its mean removed."""
    samples = samples - np.mean(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    return 10 * np.log10(np.maximum(power / (0.5 * samples.size / 2) ** 2, 1e-30))


def stage_spectrum(table, cycles):
    """Spectrum in dBFS of the rebuilt record, with the fitted gain standing in for GEC."""
    code, dither, residue = table["code"], table["dither"], np.clip(table["residue_v"], -0.5, 0.5)
    _, gain = sndr.rebuild_fit(code, dither, residue, cycles)
    return dbfs(code * VREF / 4 + dither * VREF / 16 + residue / gain)


def plot_stage(folder, out, pyplot, cycles=29):
    figure, axis = pyplot.subplots(figsize=(5, 3), dpi=100)
    for fast, label in ((1, "20 MS/s"), (0, "5 MS/s")):
        table = read_csv(run_folder(folder, "stage", "tt", fast) / "conversions.csv")
        spectrum = stage_spectrum(table, cycles)
        axis.plot(np.arange(spectrum.size), spectrum, marker=".", linewidth=0.8, label=label)
    axis.set_xlabel("FFT bin (64-point record)")
    axis.set_ylabel("dBFS")
    axis.set_title("Whole stage at tt, -1 dBFS, transistors with extracted core", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def plot_model(folder, out, pyplot, bin_=7457, count=16384):
    table = sndr.read_window(run_folder(folder, "model", "ss", 1) / "model_gec.txt", count)
    spectrum = dbfs(table[:, 1])
    if int(np.argmax(spectrum[1:])) + 1 != bin_:
        raise DatasheetError(f"model window: the largest bin is not the tone's {bin_}")
    figure, axis = pyplot.subplots(figsize=(5, 3), dpi=100)
    frequency = np.arange(spectrum.size) * 20.0 / count
    axis.plot(frequency, spectrum, linewidth=0.5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-160, 5)
    axis.set_title("Model at ss, 20 MS/s, after GEC on 2^22 samples, 2^14-point FFT", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def read_trace(path):
    """Samples and correlation estimate of the model's convergence trace."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: unparsed ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 4 or np.any(np.diff(table[:, 0]) <= 0) or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: not a rising list of samples and estimates")
    return table[:, 0], table[:, 1]


def plot_convergence(folder, out, pyplot):
    run = run_folder(folder, "model", "ss", 1)
    samples, estimate = read_trace(run / "gec_trace.txt")
    truth = None
    for line in (run / "model_gec.log").read_text().splitlines():
        if line.startswith("model_gain = "):
            truth = float(line.split("=")[1])
    if truth is None:
        raise DatasheetError(f"{run}/model_gec.log: no model_gain")
    error = 100 * np.abs(estimate - truth) / truth
    figure, axis = pyplot.subplots(figsize=(5, 3), dpi=100)
    axis.loglog(samples, error, "o-", markersize=3, label="estimate error")
    axis.loglog(samples, 0.06 * np.sqrt(2**22 / samples), "--", linewidth=0.8, label="0.06% sigma at 2^22, scaled")
    axis.axhline(0.2, color="gray", linewidth=0.8, label="0.2% row")
    axis.set_xlabel("Dithered samples")
    axis.set_ylabel("Gain error (%)")
    axis.set_title("GEC correlation estimate, model at ss, 20 MS/s", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def commit(folder):
    """The commit of the clone that the run folder lies in."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: {error}") from None
    return head + (" with local changes" if dirty else "")


def configuration(folder):
    """The configuration whose signoff run left the folder, by the folder's name."""
    config = ROOT / "signoff" / f"{folder.name}.toml"
    if not config.is_file():
        raise DatasheetError(f"{folder}: no configuration {config.relative_to(ROOT)}")
    return config


def build(folder, run, doc, others=()):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    tables = [(rows(configuration(path)), values(path)) for path in (folder, *others)]
    performance, missing = [], []
    for path, (specs, measured) in zip((folder, *others), tables):
        lines, not_measured = performance_table(specs, measured)
        if path is not folder:
            lines = [f"Rows of signoff/{path.name}.toml, from the same run:", "", *lines]
        performance += [*lines, ""]
        missing += not_measured
    plot_ramp(folder, doc / "datasheet-ramp.png", pyplot)
    plot_stage(folder, doc / "datasheet-stage.png", pyplot)
    plot_model(folder, doc / "datasheet-model.png", pyplot)
    plot_convergence(folder, doc / "datasheet-gec.png", pyplot)

    text = [
        "<!-- Generated by doc/datasheet.py (make datasheet) from the values of one signoff run; edit the generator, not this file. -->",
        "",
        "# keivo datasheet",
        "",
        "keivo is the first stage of a pipelined ADC on IHP SG13G2. It samples a 1.0 Vpp differential input, "
        "resolves it into nine levels with a flash of eight comparators, and amplifies the difference between "
        "the input and the flash level by four. A one-bit pseudo-random dither of a quarter flash step rides on "
        "the residue, so that the GEC logic can measure the interstage gain in the background and rescale the residue.",
        "",
        f"Every figure below comes from {run} (commit {commit(folder)}). The Source column says whether a figure comes "
        "from the transistor schematics alone, from the extracted MDAC core with the other cells as schematics "
        "(extracted core), from the real-number model or from the logic. "
        "The noise figure is an estimate from .noise plus the sampled kT/C terms, because ngspice has no periodic noise "
        "analysis and its devices are silent in transient.",
        "",
        "## Operating conditions",
        "",
        "| Parameter | Value |",
        "|---|---|",
        "| Supply | 1.08 to 1.32 V |",
        "| Temperature | -40 to 105 C |",
        "| Sample rate | 20 MS/s (FAST high) or 5 MS/s (FAST low) |",
        "| Full scale | 1.0 Vpp differential around VCM = 0.55 V |",
        "| References | REFP 0.80 V, REFN 0.30 V, VCMI 0.25 V, IREF 10 uA |",
        "| Residue sampling | The next stage takes OUTP, OUTN at least 0.3 ns before the 50% point of PH2's fall; "
        "a sample at the fall reads the gain several percent high. PH2 is the amplify phase, which ends a few "
        "tenths of a ns after the rising CLK edge; the README's ports table gives that delay at each corner |",
        "| Corners | tt (1.2 V, 27 C), ss (1.08 V, -40 C, wcs passives), ff (1.32 V, 105 C, bcs passives) |",
        "| Further corner of the core ramp | ss_hot (ss devices, 1.08 V, 105 C, wcs passives) |",
        "",
        "## Performance",
        "",
        "Worst value over the corners, ranges and mismatch samples that each row names.",
        "",
        *performance,
    ]
    if missing:
        text += [f"Not measured in this run: {', '.join(missing)}.", ""]
    text += [
        "## Plots",
        "",
        "![Residue transfer over the core ramp](datasheet-ramp.png)",
        "",
        "![Whole-stage spectrum](datasheet-stage.png)",
        "",
        "![Model spectrum after GEC](datasheet-model.png)",
        "",
        "![GEC convergence](datasheet-gec.png)",
        "",
        "![MDAC core layout](mdac-layout.png)",
        "",
        "## Every figure by corner",
        "",
        *corner_table(tables),
        "",
    ]
    (doc / "datasheet.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff output folder, for example build/signoff/keivo")
    parser.add_argument("others", type=Path, nargs="*", help="output folders of further configurations, for example build/signoff/keivo_hot")
    parser.add_argument("--run", required=True, help="name of the run, for example 'the CI run of 1a2b3c4'")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)
    try:
        build(options.folder, options.run, options.doc, options.others)
    except (DatasheetError, sndr.RecordError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
