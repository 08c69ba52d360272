#!/usr/bin/env python3
import ctypes
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from threshold_search import DecisionError, cycle_decisions, decision, refine, search, worst_error  # noqa: E402
from wrdata import figure  # noqa: E402

LIBRARY = "/usr/local/lib/libngspice.so"
IDEAL_MV = np.array([-437.5, -312.5, -187.5, -62.5, 62.5, 187.5, 312.5, 437.5])
TAPS = [("T7N", "T7P"), ("T5N", "T5P"), ("T3N", "T3P"), ("T1N", "T1P"),
        ("T1P", "T1N"), ("T3P", "T3N"), ("T5P", "T5N"), ("T7P", "T7N")]
WINDOW_MV = 128.0
STEPS = 8
CYCLES = 2
SETTLE = 5e-9
MAX_STEP = 1e-9
SHARED_WINDOW_MV = 4.0
SHARED_STEPS = 3
SHARED_TRIES = 3
SHARED_CYCLES = len(IDEAL_MV) + 1
TICK = 50e-12
TICK_SPAN = (-0.1e-9, 1.5e-9)

# Edges are 100 ps, times are 50% points
TIMING = {
    1: {"period": 50e-9, "ph1e_fall": 23.7e-9, "ph1_fall": 24e-9, "ph2_rise": 25e-9, "ph2_fall": 49e-9, "latch_rise": 28e-9},
    0: {"period": 200e-9, "ph1e_fall": 98.7e-9, "ph1_fall": 99e-9, "ph2_rise": 100e-9, "ph2_fall": 199e-9, "latch_rise": 112e-9},
}
EDGE = 100e-12

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


def pulse(high_first, level, fall_or_rise, back, period):
    """PULSE source text whose 50% crossings are at fall_or_rise and back, repeating every period."""
    first, second = (level, 0) if high_first else (0, level)
    delay = fall_or_rise - EDGE / 2
    width = back - fall_or_rise - EDGE
    return f"pulse({first} {second} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {width:.6g} {period:.6g})"


def shared_times(fast):
    """Read instant of each cycle of the shared-input run, and the edge of the input after it."""
    timing = TIMING[fast]
    reads = [cycle * timing["period"] + timing["latch_rise"] + SETTLE for cycle in range(SHARED_CYCLES)]
    return reads, [read + 1e-9 for read in reads]


def shared_source(name, sign, fast):
    _, changes = shared_times(fast)
    points = [f"0 {{0.55{sign}vshared0/2}}"]
    for cycle, change in enumerate(changes[:-1]):
        points.append(f"{change:.6g} {{0.55{sign}vshared{cycle}/2}}")
        points.append(f"{change + 1e-9:.6g} {{0.55{sign}vshared{cycle + 1}/2}}")
    return f"{name} {name}_source 0 pwl(" + " ".join(points) + ")"


def ticks(fast):
    """A PWL into 1k ohm whose corners hold the time step near every LATCH edge."""
    timing = TIMING[fast]
    points, level = [], 0
    for cycle in range(SHARED_CYCLES):
        start = cycle * timing["period"] + timing["latch_rise"] + TICK_SPAN[0]
        for index in range(int(round((TICK_SPAN[1] - TICK_SPAN[0]) / TICK)) + 1):
            points.append(f"{start + index * TICK:.6g} {level}")
            level = 1 - level
    return "vtick tick 0 pwl(" + " ".join(points) + ")"


def deck(header, netlist, fast, vdd):
    timing = TIMING[fast]
    period = timing["period"]
    lines = [
        "* flash thresholds",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param fast_range={fast}",
        *(f".param vin{index}={value / 1000:.6g}" for index, value in enumerate(IDEAL_MV)),
        *(f".param vshared{cycle}=0" for cycle in range(SHARED_CYCLES)),
        ".param rown=200 rlink=1e9",
        "",
        "* SUPPLY AND REFERENCES",
        "vdd vdd 0 {vdd}",
        "vrefp refp_source 0 0.8",
        "rrefp refp_source refp 5",
        "crefp refp 0 50p",
        "vrefn refn_source 0 0.3",
        "rrefn refn_source refn 5",
        "crefn refn 0 50p",
        "vvcmi vcmi_source 0 0.25",
        "rvcmi vcmi_source vcmi 50",
        "cvcmi vcmi 0 20p",
        "vvcm vcm_source 0 0.55",
        "rvcm vcm_source vcm 20",
        "vfast fast_source 0 {fast_range*vdd}",
        "rfast fast_source fast 1k",
        "",
        "* BIAS",
        "iref vdd iref 10u",
        "xbias iref fast vcm vcmi bp bpc bnc bn bcm bcm biasp vdd 0 bias",
        "",
        "* CLOCKS",
        "* The gate pulse stands in for the bootstrap, whose high level is about vdd + VIN.",
        f"vgate gate_source 0 {pulse(True, '{vdd+0.55}', timing['ph1_fall'], period, period)}",
        "rgatep gate_source gatep 100",
        "rgaten gate_source gaten 100",
        f"vph1e ph1e_source 0 {pulse(True, '{vdd}', timing['ph1e_fall'], period, period)}",
        "rph1e ph1e_source ph1e 100",
        f"vph2 ph2_source 0 {pulse(False, '{vdd}', timing['ph2_rise'], timing['ph2_fall'], period)}",
        "rph2 ph2_source ph2 100",
        f"vlatch latch_source 0 {pulse(False, '{vdd}', timing['latch_rise'], timing['ph2_fall'], period)}",
        "rlatch latch_source latch 100",
        "",
        "* STEP CONTROL",
        "* The step must not grow across the regeneration of the latches, where the",
        "* models can run to NaN within one oversized step and the run cannot recover.",
        ticks(fast),
        "rtick tick 0 1k",
        "",
        "* SHARED INPUT",
        "* Each comparator has its own input during the search. The shared-input pass",
        "* opens those and ties every comparator to this one source, so that the taps",
        "* take the charge of all eight bottom plates as they do in the stage.",
        shared_source("vsharedp", "+", fast),
        "rsharedp vsharedp_source sharedp 25",
        shared_source("vsharedn", "-", fast),
        "rsharedn vsharedn_source sharedn 25",
        "",
        "* LADDER",
        "xladder refp refn T7N T5N T3N T1N T1P T3P T5P T7P 0 ladder",
        "",
        "* COMPARATORS",
    ]
    for index, (tap_p, tap_n) in enumerate(TAPS):
        lines += [
            f"vinp{index} inp{index}_source 0 {{0.55+vin{index}/2}}",
            f"rinp{index} inp{index}_source inp{index} {{rown}}",
            f"rlinkp{index} sharedp inp{index} {{rlink}}",
            f"vinn{index} inn{index}_source 0 {{0.55-vin{index}/2}}",
            f"rinn{index} inn{index}_source inn{index} {{rown}}",
            f"rlinkn{index} sharedn inn{index} {{rlink}}",
            f"xcomparator{index} inp{index} inn{index} gatep gaten {tap_p} {tap_n} vcmi ph1e ph2 latch fast biasp out{index} vdd 0 comparator",
        ]
    lines += [
        "",
        "* START-UP STATE",
        "* The operating point is solved with every SR latch held in one state. A nodeset",
        "* is not enough, since gmin stepping still lands on the metastable point.",
        ".ic " + " ".join(f"v(xcomparator{index}.q)=0 v(xcomparator{index}.qb)={vdd:.4g}" for index in range(len(TAPS))),
        "",
        ".save " + " ".join(f"v(out{index})" for index in range(len(TAPS))),
        ".end",
        "",
    ]
    return "\n".join(lines)


def start_up():
    """The start-up lines that ngspice itself would read. The shared library ignores SPICE_USERINIT_DIR."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and Path(folder, ".spiceinit").is_file():
        lines = Path(folder, ".spiceinit").read_text().splitlines()
    else:
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", *(f"osdi {path}" for path in sorted(models.glob("*.osdi")))]
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Session:
    """One shared-library ngspice for the whole search. Every command's output is logged and checked."""

    def __init__(self, log):
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL(LIBRARY)
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self.callbacks = (text(self._text), status(lambda *_: 0), leave(self._exit))
        self.library.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        pointers = [ctypes.cast(callback, ctypes.c_void_p) for callback in self.callbacks]
        if self.library.ngSpice_Init(*pointers, None, None, None, None) != 0:
            raise SimulationError("ngSpice_Init failed")
        for line in start_up():
            self.command(line)

    def _text(self, message, _ident, _user):
        line = message.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        code = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        errors = [line for line in self.lines[start:] if ERROR.search(line)]
        if code != 0 or errors or self.exited is not None:
            raise SimulationError(f"'{text}' failed: {errors[:2] or f'code {code}, exit {self.exited}'}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise DecisionError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()


def own_input_decider(session, stop, vdd):
    """The search's decision for eight own inputs: one transient from a reset, then each output."""

    def decide(inputs_mv):
        for index, value in enumerate(inputs_mv):
            session.command(f"alterparam vin{index}={value / 1000:.7g}")
        session.command("reset")
        session.command(f"tran 20p {stop:.6g} 0 {MAX_STEP:.3g}")
        times = session.vector("time")
        if abs(times[-1] - stop) > 1e-12:
            raise SimulationError(f"transient ended at {times[-1]:.4g} s, not {stop:.4g} s")
        answer = np.array([decision(session.vector(f"v(out{index})")[-1], vdd) for index in range(len(TAPS))])
        session.command("destroy all")
        return answer

    return decide


def main():
    environment = os.environ
    try:
        header, netlist, folder = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        fast = int(float(environment.get("SIGNOFF_FAST_RANGE", "1")))
        timing = TIMING[fast]
    except (KeyError, ValueError) as error:
        print(f"thresholds: missing or bad environment: {error}", file=sys.stderr)
        return 2
    stop = (CYCLES - 1) * timing["period"] + timing["latch_rise"] + SETTLE
    path = folder / "thresholds.sp"
    path.write_text(deck(header, netlist, fast, vdd))

    started = time.monotonic()
    try:
        session = Session(folder / "ngspice.log")
        session.command(f"source {path}")

        decide = own_input_decider(session, stop, vdd)

        found = search(decide, IDEAL_MV - WINDOW_MV, IDEAL_MV + WINDOW_MV, STEPS)
        _, worst_own, _ = worst_error(found, IDEAL_MV)

        reads, _ = shared_times(fast)
        shared_stop = reads[-1]
        session.command("alterparam rown=1e9")
        session.command("alterparam rlink=1")

        def decide_shared(inputs_mv):
            for cycle in range(SHARED_CYCLES):
                value = inputs_mv[max(cycle - 1, 0)]
                session.command(f"alterparam vshared{cycle}={value / 1000:.7g}")
            session.command("reset")
            session.command(f"tran 20p {shared_stop:.6g} 0 {MAX_STEP:.3g}")
            times = session.vector("time")
            if abs(times[-1] - shared_stop) > 1e-12:
                raise SimulationError(f"transient ended at {times[-1]:.4g} s, not {shared_stop:.4g} s")
            outputs = [session.vector(f"v(out{index})") for index in range(len(TAPS))]
            answer = cycle_decisions(times, outputs, reads[1:], vdd)
            session.command("destroy all")
            return answer

        shared = refine(decide_shared, found, SHARED_WINDOW_MV, SHARED_STEPS, SHARED_TRIES)
        _, worst, errors = worst_error(shared, IDEAL_MV)
    except (OSError, SimulationError, DecisionError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    figure("error_mv", worst)
    figure("error_own_mv", worst_own)
    figure("kick_mv", float(np.max(np.abs(shared - found))))
    for index, error in enumerate(errors):
        figure(f"error_d{index}_mv", error)
    figure("seconds", seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
