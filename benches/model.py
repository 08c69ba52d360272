"""Model bench: stage parameters from block runs at the corner, the transistor gain beside them, and the real-number stage."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linefit  # noqa: E402
import noise  # noqa: E402
import record  # noqa: E402
import sndr  # noqa: E402
import threshold_search  # noqa: E402
import thresholds  # noqa: E402
import wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TCLK = {1: 50e-9, 0: 200e-9}
LEAD = record.LEAD
DAC_SWITCH = 0.5e-9  # DACEN to DAC switches settled, from the plan's timing table


class BenchError(RuntimeError):
    pass


def run_deck(text, name, workdir):
    try:
        noise.run(text, name, workdir)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None


# RAMP DECK SECTIONS

SECTION = re.compile(r"^\* ([A-Z][A-Z0-9]*(?: [A-Z0-9]+)*)\b")
SECTION_END = re.compile(r"^\.(option|tran|save|control|end)\b", re.IGNORECASE)


def deck_sections(text):
    """Lines of a deck under each capitalised comment header, up to the analysis lines."""
    sections, name = {}, None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match and match.group(1).upper() == match.group(1) and len(match.group(1)) > 2:
            name = match.group(1)
            if name in sections:
                raise BenchError(f"section {name} appears twice")
            sections[name] = []
            continue
        if SECTION_END.match(line):
            name = None
        if name:
            sections[name].append(line)
    return sections


# TRANSISTOR GAIN

# Segments of the ramp bench, whose thresholds are the ideal ones moved 25 mV outwards
# and inwards in turn: k = 0 spans -37.5 to 37.5 mV, k = 1 up to 212.5 mV, k = 2 up to 287.5 mV.
SEGMENTS = {0: (-0.0375, 0.0375, 3), 1: (0.0375, 0.2125, 4), 2: (0.2125, 0.2875, 3)}
LEAD_IN = (-0.045, -1)
EDGE_MARGIN = 0.004
WARM_UP = 4


def gain_inputs():
    """(vin, k) of each conversion after the warm-up: a coarse ramp through three segments."""
    inputs = []
    for level, (low, high, count) in SEGMENTS.items():
        for vin in np.linspace(low + EDGE_MARGIN, high - EDGE_MARGIN, count):
            inputs.append((float(vin), level))
    return inputs


def fitted_points(code):
    """Conversions that enter the fit: all but the first of each segment.

    The first conversion after a code change follows a residue from the far end of the
    segment before, and the core keeps about 0.05% of that step at ss in the fast
    range (ramp bench, ss fast), so it is left out.
    """
    code = np.asarray(code)
    keep = np.ones(code.size, dtype=bool)
    keep[0] = False
    keep[1:] = code[1:] == code[:-1]
    return keep


def deck_core(header, netlist, fast, vdd, inputs):
    tclk = TCLK[fast]
    sections = deck_sections((BENCHES / "ramp.sp").read_text())
    levels = [LEAD_IN] * WARM_UP + list(inputs)
    stop = (len(levels) - 0.5) * tclk + 3e-9

    # input held through each PH1 and moved in the middle of PH2
    points = {"p": [], "n": []}
    for index, (vin, _) in enumerate(levels):
        begin = 0.0 if index == 0 else (index - 1) * tclk + tclk / 4 + 1e-9
        for instant in (begin, index * tclk + tclk / 4):
            points["p"].append(f"{instant:.6g} {0.55 + vin / 2:.6g}")
            points["n"].append(f"{instant:.6g} {0.55 - vin / 2:.6g}")

    # code of sample n from n tclk + tcode on, as the ramp bench sets it
    tcode = 3e-9 if fast else 9e-9
    code_lines = []
    for bit in range(8):
        state = 1 if bit < levels[0][1] + 4 else 0
        wave = [f"0 {state * vdd:.6g}"]
        for index, (_, level) in enumerate(levels):
            high = 1 if bit < level + 4 else 0
            if high != state:
                instant = index * tclk + tcode
                wave += [f"{instant:.6g} {state * vdd:.6g}", f"{instant + 50e-12:.6g} {high * vdd:.6g}"]
                state = high
        code_lines.append(f"vcode{bit} CODE{bit} 0 pwl({' '.join(wave)})")
        code_lines.append(f"xcode{bit} CODE{bit} D{bit} VDRV 0 bench_buffer")

    saved = "v(lp) v(ln) v(inps) v(inns) " + " ".join(f"v(d{bit})" for bit in range(8)) + " v(ph1e) v(ph2)"
    lines = [
        "keivo model bench: MDAC core gain on a coarse ramp through three segments",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{BENCHES / "drivers.spice"}"',
        f'.include "{BENCHES / "latch_breakpoints.spice"}"',
        f".param tclk={tclk:.6g}",
        "",
        "* SUPPLIES", *sections["SUPPLIES"],
        "* REFERENCES", *sections["REFERENCES"],
        "* INPUT",
        f"vinp INPS 0 pwl({' '.join(points['p'])})",
        f"vinn INNS 0 pwl({' '.join(points['n'])})",
        "rsp INPS INP 25",
        "rsn INNS INN 25",
        "",
        "* CLOCK", *sections["CLOCK"],
        "* CODE", *code_lines,
        "",
        "* MDAC CORE", *sections["MDAC CORE"],
        "* FLASH LOAD", *sections["FLASH LOAD"],
        "* WIRING BETWEEN BLOCKS", *sections["WIRING BETWEEN BLOCKS"],
        "* NEXT STAGE", *sections["NEXT STAGE"],
        ".option method=trap reltol=5e-4 klu",
        f".tran {tclk / 200:.6g} {stop:.6g} 0 {tclk / 50:.6g} uic",
        f".save {saved}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata core.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def core_gain(workdir, header, netlist, fast, vdd):
    """Interstage gain of the MDAC core, fitted as the ramp bench fits it."""
    inputs = gain_inputs()
    run_deck(deck_core(header, netlist, fast, vdd, inputs), "core.sp", workdir)
    data = wrdata.read(workdir / "core.dat")
    codes = [f"v(d{bit})" for bit in range(8)]
    conversion = record.conversions(data, vdd, len(inputs), codes, ("v(lp)", "v(ln)"), lead=LEAD, phases=("v(ph1e)", "v(ph2)"))
    expected = np.array([level for _, level in inputs])
    if not np.array_equal(conversion["code"], expected):
        raise BenchError(f"core codes {conversion['code'].tolist()} differ from the bench's {expected.tolist()}")
    vin = record.at(data["time"], data["v(inps)"] - data["v(inns)"], conversion["taken"])
    clipped, peak = record.backend(conversion["residue"])
    keep = fitted_points(conversion["code"])
    gain, error, _ = linefit.ramp_fit(vin[keep], conversion["code"][keep], clipped[keep])
    return gain, error, peak


# LOOP GAIN AND FEEDBACK FACTOR

def deck_loop(header, netlist):
    """The loop bench's circuit, with its differential breaks written out for the fit."""
    text = (BENCHES / "loop.sp").read_text()
    circuit = text[text.index("\n") + 1:text.index(".control")]

    # The deck's own range would override the header's, since signoff drops it only from
    # the decks that it runs itself.
    circuit = re.sub(r"^\.param fast_range=.*$", "", circuit, flags=re.MULTILINE)
    return f"""keivo model bench: MDAC loop in PH2
.include "{header}"
.include "{netlist}"
{circuit}
.control
set wr_singlescale
set wr_vecnames
op
alter vxp ac = 0.5
alter vxn ac = -0.5
ac dec 40 100 10g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
let aota = (v(outp) - v(outn))/(v(xdut.sum_p) - v(xdut.sum_n))
alter vxp ac = 0
alter vxn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 100 10g
let ti = -(i(vyp) - i(vyn))/(i(vxp) - i(vxn))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
let a_re = real(ac1.aota)
let a_im = imag(ac1.aota)
wrdata loop.dat t_re t_im a_re a_im
.endc
.end
"""


def loop_parameters(frequency, loop, amplifier, beta_at=1e6):
    """(A0, beta, crossover in Hz) from the loop gain T and the OTA gain A over frequency.

    A0 is |A| at the lowest frequency. The feedback factor is |T/A| at beta_at, where
    the capacitors set it; near DC the bench's 10 Mohm on the summing nodes do.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    amplifier = np.asarray(amplifier, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or loop.shape != frequency.shape or amplifier.shape != frequency.shape:
        raise BenchError("loop data: frequency, loop and amplifier gain must be equal 1-D arrays")
    if np.any(np.diff(frequency) <= 0) or not (frequency[0] <= beta_at <= frequency[-1]):
        raise BenchError("loop data: frequency does not rise through the feedback-factor point")
    magnitude = np.abs(loop)
    above = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not above.size:
        raise BenchError("the loop gain never crosses unity")
    index = above[-1]
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossover = float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
    ratio = np.interp(np.log(beta_at), np.log(frequency), np.abs(loop / amplifier))
    return float(np.abs(amplifier[0])), float(ratio), crossover


def loop_run(workdir, header, netlist):
    run_deck(deck_loop(header, netlist), "loop.sp", workdir)
    data = wrdata.read(workdir / "loop.dat", ["frequency", "t_re", "t_im", "a_re", "a_im"])
    return loop_parameters(data["frequency"], data["t_re"] + 1j * data["t_im"], data["a_re"] + 1j * data["a_im"])


# SETTLING STEP

STEP = 0.04  # differential reference step, V, for a residue step of 40 mV
STEP_START = 2e-9


def deck_step(header, netlist, vdd, fast, span):
    """MDAC held in PH2 with the loops closed, and a small step on the references."""
    instance, sum_p, sum_n = noise.ota_instance(netlist, header)
    levels = dict(vdd=vdd, fast=fast * vdd, ph1=0, ph1e=0, ph2=vdd, gate=0,
                  refp_ac=0, refn_ac=0, vcm_ac=0, vcmi_ac=0, inp_ac=0)
    sources = noise.SOURCES.format(**levels)
    sources = sources.replace("vrefp REFPS 0 0.8 ac 0", f"vrefp REFPS 0 pwl(0 0.8 {STEP_START:.6g} 0.8 {STEP_START + 50e-12:.6g} {0.8 + STEP / 2:.6g})")
    sources = sources.replace("vrefn REFNS 0 0.3 ac 0", f"vrefn REFNS 0 pwl(0 0.3 {STEP_START:.6g} 0.3 {STEP_START + 50e-12:.6g} {0.3 - STEP / 2:.6g})")
    if sources.count("pwl") != 2:
        raise BenchError("the noise bench's reference sources have changed")
    return "\n".join([
        "keivo model bench: closed-loop step in PH2",
        f'.include "{header}"',
        f'.include "{netlist}"',
        noise.MDAC_LINE.format(fbp="OUTP", fbn="OUTN", cmo="CMI", cmi="CMI"),
        noise.CODE.format(vdd=vdd),
        sources,
        f"rsump xdut.{sum_p} VCMI 100meg",
        f"rsumn xdut.{sum_n} VCMI 100meg",
        "bcmo CMOS 0 v=v(BCM) - v(VCM) + 0.5*(v(OUTP) + v(OUTN))",
        "rcmo CMOS CMI 100meg",
        ".option reltol=1e-5 abstol=1e-13 vntol=1e-8",
        f".tran 10p {span:.6g} 0 {span / 1000:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata step.dat v(lp) v(ln)",
        ".endc",
        ".end",
    ]) + "\n"


def step_record(time_s, wave, start, window):
    """Error of a step record against its final value, as a signed fraction of the step.

    Negative is short of the final value, positive beyond it. The final value is the mean
    of the last tenth of the record, which must hold still.
    """
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_s.ndim != 1 or time_s.shape != wave.shape or time_s.size < 20 or np.any(np.diff(time_s) <= 0):
        raise BenchError("step record missing, garbled or not increasing in time")
    if not time_s[0] < start < start + window < time_s[-1]:
        raise BenchError("the step record does not hold the step and its window")
    tail = time_s >= time_s[-1] - 0.1 * (time_s[-1] - start)
    final = float(np.mean(wave[tail]))
    step = final - float(np.interp(start, time_s, wave))
    if abs(step) < 1e-6:
        raise BenchError("the output did not move")
    if np.ptp(wave[tail]) / abs(step) > 5e-5:
        raise BenchError("the step record ends before the output holds still")
    return (wave - final) / step, step


def settling_tau(time_s, error, start, levels=(0.3, 0.03)):
    """Time constant of the main settling: the time between the last instants at which the
    error exceeds each of two levels, over the log of their ratio.

    The last crossing of the magnitude follows the envelope, so ringing does not shorten
    it, and a small tail below the second level does not lengthen it.
    """
    instants = []
    for level in levels:
        above = np.flatnonzero((time_s >= start) & (np.abs(error) > level))
        if not above.size or above[-1] + 1 >= time_s.size:
            raise BenchError(f"the step error never falls below {level:g} of the step")
        index = above[-1]
        share = (np.abs(error[index]) - level) / (np.abs(error[index]) - np.abs(error[index + 1]))
        instants.append(time_s[index] + share * (time_s[index + 1] - time_s[index]))
    tau = (instants[1] - instants[0]) / math.log(levels[0] / levels[1])
    if not tau > 0:
        raise BenchError("the step error does not fall")
    return tau


def step_run(workdir, header, netlist, vdd, fast, window):
    """Main closed-loop time constant of a small step, and the signed error left after the window."""
    span = STEP_START + 3 * window
    run_deck(deck_step(header, netlist, vdd, fast, span), "step.sp", workdir)
    data = wrdata.read(workdir / "step.dat", ["time", "v(lp)", "v(ln)"])
    error, _ = step_record(data["time"], data["v(lp)"] - data["v(ln)"], STEP_START, window)
    tau = settling_tau(data["time"], error, STEP_START)
    return tau, float(np.interp(STEP_START + window, data["time"], error))


def tail_ppm(error, tau, window):
    """The step error after the window that the main time constant does not carry, in ppm.

    The main settling leaves -exp(-window/tau); what the step shows beyond that is the slow
    tail, positive where the residue ends beyond its final value.
    """
    if not tau > 0 or not window > 0 or not math.isfinite(error):
        raise BenchError("settling tail: time constant, window and error must be positive and finite")
    return (error + math.exp(-window / tau)) * 1e6


# CAPACITOR RATIOS

PLATES = {"cs": re.compile(r"plate_([pn])\d+"), "cf": re.compile(r"feedback_plate_([pn])"), "cd": re.compile(r"dither_plate_([pn])")}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumak])?\w*", word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def summing_capacitors(lines):
    """Capacitors from each summing node to the plates of Cs, Cf and Cd, as (kind, side, value or geometry).

    A MIM capacitor gives its (w, l, m) for the kit's model to size; a wiring capacitor gives farads.
    """
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 4:
            continue
        if words[0].startswith("x") and "cap_cmim" in words:
            nodes = words[1:3]
            keys = dict(word.split("=", 1) for word in words if "=" in word)
            value = (spice_number(keys["w"]), spice_number(keys["l"]), spice_number(keys.get("m", "1")))
        elif words[0].startswith("c"):
            nodes, value = words[1:3], spice_number(words[3])
        else:
            continue
        for side in "pn":
            if f"sum_{side}" not in nodes:
                continue
            other = nodes[1] if nodes[0] == f"sum_{side}" else nodes[0]
            for kind, pattern in PLATES.items():
                match = pattern.fullmatch(other)
                if match and match.group(1) == side:
                    found.append((kind, side, value))
    return found


def capacitor_ratios(found, mim):
    """Cs/Cf and Cd/Cf, both sides summed; mim(w, l) is one MIM capacitor in farads."""
    totals = {(kind, side): 0.0 for kind in PLATES for side in "pn"}
    for kind, side, value in found:
        totals[kind, side] += mim(value[0], value[1]) * value[2] if isinstance(value, tuple) else value
    for key, value in totals.items():
        if value <= 0:
            raise BenchError(f"no {key[0]} capacitor on the {key[1]} summing node")
    cf = totals["cf", "p"] + totals["cf", "n"]
    return (totals["cs", "p"] + totals["cs", "n"]) / cf, (totals["cd", "p"] + totals["cd", "n"]) / cf, totals


def deck_mim(header, geometries):
    lines = ["keivo model bench: MIM capacitors at the corner", f'.include "{header}"']
    for index, (width, length) in enumerate(geometries):
        lines += [f"v{index} top{index} 0 0 ac 1", f"x{index} top{index} 0 cap_cmim w={width:.6g} l={length:.6g}"]
    currents = " ".join(f"c{index}" for index in range(len(geometries)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac lin 3 1meg 1.002meg",
              *(f"let c{index} = real(abs(i(v{index}))/(2*pi*frequency))" for index in range(len(geometries))),
              f"wrdata mim.dat {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_run(workdir, header, netlist):
    found = summing_capacitors(noise._mdac_lines(netlist, header))
    geometries = sorted({value[:2] for _, _, value in found if isinstance(value, tuple)})
    if not geometries:
        raise BenchError("no MIM capacitor on the summing nodes")
    run_deck(deck_mim(header, geometries), "mim.sp", workdir)
    data = wrdata.read(workdir / "mim.dat", [f"c{index}" for index in range(len(geometries))])
    sizes = {geometry: float(data[f"c{index}"][0]) for index, geometry in enumerate(geometries)}
    return capacitor_ratios(found, lambda width, length: sizes[width, length])


# PHASE TIMING

def deck_phases(header, netlist, vdd, fast):
    tclk = TCLK[fast]
    sections = deck_sections((BENCHES / "ramp.sp").read_text())
    return "\n".join([
        "keivo model bench: phase timing",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param tclk={tclk:.6g}",
        "* SUPPLIES", *sections["SUPPLIES"],
        "* CLOCK", *sections["CLOCK"],
        "xph CLK FAST PH1 PH1B PH1E PH1EB PH2 PH2B LATCH LATCHB DACEN DACENB VDD 0 phases",
        "* WIRING BETWEEN BLOCKS", *sections["WIRING BETWEEN BLOCKS"],
        ".option method=trap reltol=5e-4",
        f".tran {tclk / 500:.6g} {2.6 * tclk:.6g} 0 {tclk / 200:.6g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata phases.dat v(ph2) v(dacen)",
        ".endc",
        ".end",
    ]) + "\n"


def settling_window(time_s, ph2, dacen, vdd):
    """Time from the DAC switches settled to the read-out before the end of the last PH2."""
    rises = record.crossings(time_s, dacen, vdd / 2, falling=False)
    falls = record.crossings(time_s, ph2, vdd / 2)
    if not falls.size or not np.any(rises < falls[-1]):
        raise BenchError("no DACEN edge inside a whole PH2")
    enable = rises[rises < falls[-1]][-1]
    return falls[-1] - LEAD - enable - DAC_SWITCH


def phases_run(workdir, header, netlist, vdd, fast):
    run_deck(deck_phases(header, netlist, vdd, fast), "phases.sp", workdir)
    data = wrdata.read(workdir / "phases.dat", ["time", "v(ph2)", "v(dacen)"])
    return settling_window(data["time"], data["v(ph2)"], data["v(dacen)"], vdd)


# OFFSETS

def ota_offset_run(workdir, header, netlist):
    """OTA input offset in the otacm bench's DC loop, in the sense of the model's residue."""
    text = (BENCHES / "ota_cm.sp").read_text()
    body = text[text.index("\n") + 1:]
    has_ota = re.search(r"^\.subckt\s+ota\b", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    body = body.replace(".include ../cells/ota.spice", "" if has_ota else f'.include "{ROOT / "cells" / "ota.spice"}"')
    body = re.sub(r"^\.param fast_range=.*$", "", body, flags=re.MULTILINE)
    run_deck(f'keivo model bench: OTA offset\n.include "{header}"\n.include "{netlist}"\n{body}', "offset.sp", workdir)
    log = (workdir / "offset.sp.log").read_text()
    match = re.search(r"^offset_mv = (\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError("the OTA offset deck printed no offset")
    # The deck gives v(INP) - v(INN) of the OTA, whose INP is the N-side summing node in
    # the MDAC, so the residue moves by minus that over beta.
    return -float(match.group(1))


THRESHOLD_WINDOW_MV = 16.0
THRESHOLD_STEPS = 5
THRESHOLD_TRIES = 4


def threshold_run(workdir, header, netlist, vdd, fast):
    """Errors of the eight thresholds, each comparator on its own input, in ascending order (mV)."""
    timing = thresholds.TIMING[fast]
    stop = (thresholds.CYCLES - 1) * timing["period"] + timing["latch_rise"] + thresholds.SETTLE
    path = workdir / "thresholds.sp"
    path.write_text(thresholds.deck(header, netlist, fast, vdd))
    session = thresholds.Session(workdir / "thresholds.log")
    session.command(f"source {path}")

    decide = thresholds.own_input_decider(session, stop, vdd)
    found = threshold_search.refine(decide, thresholds.IDEAL_MV, THRESHOLD_WINDOW_MV, THRESHOLD_STEPS, THRESHOLD_TRIES)
    return found - thresholds.IDEAL_MV


# MODEL

MODEL_SOURCES = ("rtl/dither_lfsr.sv", "rtl/gec.sv", "model/stage.sv", "benches/model_tb.sv")
TONE_BIN = 7457
WINDOW = 16384
# The first estimate reaches the rebuild about 40 clocks after its window closes (three
# clocks of latency and the divider's 36), so the recorded window starts 64 later.
CONVERGE = (1 << 22) + 64
SHORT = 1024
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def compile_model(workdir):
    missing = [name for name in MODEL_SOURCES if not (ROOT / name).is_file()]
    if missing:
        raise BenchError(f"model sources missing: {', '.join(missing)}")
    target = workdir / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *(str(ROOT / name) for name in MODEL_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return target


def model_arguments(parameters):
    """Plusargs of the model top from the block-run parameters."""
    arguments = {
        "cs_cf": parameters["cs_cf"], "cd_cf": parameters["cd_cf"], "a0": parameters["a0"],
        "beta": parameters["beta"], "tau_ns": parameters["tau_ns"], "settle_ns": parameters["settle_ns"],
        "tail_ppm": parameters.get("tail_ppm", 0.0),
        "offset_mv": parameters.get("offset_mv", 0.0), "noise_uv": parameters.get("noise_uv", 0.0),
    }
    for index, value in enumerate(parameters.get("thresholds_mv", np.zeros(8))):
        arguments[f"th{index}_mv"] = float(value)
    return arguments


def run_model(workdir, program, arguments, name):
    """Run the model top once; its printed figures, and the recorded window's path."""
    out = workdir / f"{name}.txt"
    words = [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(["vvp", "-n", str(program), *words, f"+out={out}"], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(" ".join(words) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)|error", result.stderr, re.MULTILINE):
        raise BenchError(f"model run {name} failed, see {name}.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"model run {name}: {line.strip()}") from None
    for key in ("model_gain", "gec_gain", "samples"):
        if key not in figures or not math.isfinite(figures[key]):
            raise BenchError(f"model run {name} printed no {key}")
    return figures, out


def window_sndr(path):
    table = sndr.read_window(path, WINDOW)
    return sndr.spectrum_sndr(table[:, 1], TONE_BIN)


# BENCH

def parameters_at_corner(workdir, header, netlist, vdd, temp_c, fast, full):
    """Model parameters from the block runs; the thresholds and the noise only where the full set is asked."""
    a0, beta, crossover = loop_run(workdir, header, netlist)
    settle = phases_run(workdir, header, netlist, vdd, fast)
    tau, error = step_run(workdir, header, netlist, vdd, fast, settle)
    cs_cf, cd_cf, _ = capacitor_run(workdir, header, netlist)
    parameters = {"a0": a0, "beta": beta, "crossover_mhz": crossover / 1e6, "tau_ns": tau * 1e9,
                  "settle_ns": settle * 1e9, "step_error_ppm": error * 1e6, "cs_cf": cs_cf, "cd_cf": cd_cf,
                  "tail_ppm": tail_ppm(error, tau, settle)}
    parameters["offset_mv"] = ota_offset_run(workdir, header, netlist)
    if full:
        parameters["thresholds_mv"] = threshold_run(workdir, header, netlist, vdd, fast)
        _, total, _, _ = noise.estimate(workdir, header, netlist, vdd, temp_c, fast)
        parameters["noise_uv"] = total
    return parameters


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        fast = int(float(os.environ.get("SIGNOFF_FAST_RANGE", "1")))
        if fast not in TCLK:
            raise ValueError(f"SIGNOFF_FAST_RANGE {fast}")
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad environment: {error}", file=sys.stderr)
        return 2
    noise.prepare_spiceinit(workdir)
    full = corner == "ss" and fast == 1
    started = time.monotonic()

    try:
        # PARAMETERS
        program = compile_model(workdir)
        parameters = parameters_at_corner(workdir, header, netlist, vdd, temp_c, fast, full)
        blocks = time.monotonic()

        # TRANSISTOR GAIN
        transistor, line_error, peak = core_gain(workdir, header, netlist, fast, vdd)
        core = time.monotonic()

        # MODEL
        arguments = model_arguments(parameters)
        arguments.update(fs_mhz=1e-6 / TCLK[fast], seed=1)
        short = dict(arguments, samples=SHORT, window=WINDOW)
        figures, _ = run_model(workdir, program, short, "model_short")
        model_gain = figures["model_gain"]
        results = {"gain_error_pct": 100 * abs(model_gain - transistor) / transistor}
        if full:
            converged, window = run_model(workdir, program, dict(arguments, samples=CONVERGE, window=WINDOW, trace="gec_trace.txt"), "model_gec")
            results["sndr_db"] = window_sndr(window)
            results["gec_error_pct"] = 100 * abs(converged["gec_gain"] - converged["model_gain"]) / converged["model_gain"]
            _, with_gec = run_model(workdir, program, dict(arguments, gain=3.85, samples=CONVERGE, window=WINDOW), "model_low_gec")
            _, without = run_model(workdir, program, dict(arguments, gain=3.85, gec_en=0, samples=SHORT, window=WINDOW), "model_low_plain")
            results["gec_benefit_db"] = window_sndr(with_gec) - window_sndr(without)
            results["gec_gain"] = converged["gec_gain"]
    except (BenchError, noise.NoiseError, wrdata.DataError, sndr.RecordError, threshold_search.DecisionError,
            thresholds.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("model: parameters from block runs at this corner; the transistor gain is the MDAC core's and feeds no parameter")
    for name in ("a0", "beta", "crossover_mhz", "settle_ns", "step_error_ppm", "tau_ns", "tail_ppm", "cs_cf", "cd_cf", "offset_mv", "noise_uv"):
        if name in parameters:
            wrdata.figure(name, parameters[name])
    for index, value in enumerate(parameters.get("thresholds_mv", [])):
        wrdata.figure(f"th{index}_mv", value)
    wrdata.figure("model_gain", model_gain)
    wrdata.figure("transistor_gain", transistor)
    wrdata.figure("core_line_error_mv", line_error * 1e3)
    wrdata.figure("core_peak_residue_mv", peak * 1e3)
    for name, value in results.items():
        wrdata.figure(name, value)
    wrdata.figure("block_minutes", (blocks - started) / 60)
    wrdata.figure("core_minutes", (core - blocks) / 60)
    wrdata.figure("model_minutes", (time.monotonic() - core) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
