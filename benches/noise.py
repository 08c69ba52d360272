"""Input-referred noise of the stage at the corner's temperature: an estimate.

ngspice has no periodic noise analysis, so the OTA part comes from .noise with the
MDAC held in PH2, and the sampled parts are kT/C terms on the capacitors measured
in the same netlist at the same corner.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import wrdata

BOLTZMANN = 1.380649e-23

# OTA device groups, by instance name inside the ota cell
PMOS = ("xm1", "xm2", "xmt", "xms1", "xms2", "xmc1", "xmc2", "xml1", "xml2")
FIRST_STAGE = ("xm1", "xm2", "xmt", "xms1", "xms2", "xmc1", "xmc2", "xmnc1", "xmnc2", "xmn1", "xmn2") + tuple(
    f"xmk{side}{level}" for side in "1234" for level in "abcd")
SECOND_STAGE = ("xmo1a", "xmo1b", "xmo2a", "xmo2b", "xml1", "xml2", "xrz1", "xrz2")


class NoiseError(ValueError):
    pass


def _positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number, got {value}")
    return value


def ktc_terms(temp_c, cs, cf, cd, cp, gain):
    """Sampled kT/C terms, input-referred, differential, in V rms."""
    temp_k = _positive("temperature", temp_c + 273.15)
    for name, value in (("Cs", cs), ("Cf", cf), ("Cd", cd), ("gain", gain)):
        _positive(name, value)
    if cp is None or not math.isfinite(cp) or cp < 0:
        raise NoiseError(f"Cp must be zero or positive, got {cp}")
    two_kt = 2 * BOLTZMANN * temp_k
    return {
        "sampling_uv": 1e6 * math.sqrt(two_kt * (cs + cf + cd + cp)) / cs,
        "cf_reset_uv": 1e6 * math.sqrt(two_kt / cf) / gain,
        "dither_uv": 1e6 * math.sqrt(two_kt * cd) / cf / gain,
    }


def integrate_density(frequency, density):
    """Integral of density^2 over frequency (density in V/sqrt(Hz)), in V^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a frequency or density value is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must rise")
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def input_referred_uv(output_v2, gain):
    """Output noise power in V^2 referred to the input by the stage gain, in uV rms."""
    _positive("gain", gain)
    if output_v2 is None or not math.isfinite(output_v2) or output_v2 < 0:
        raise NoiseError(f"output noise power must be zero or positive, got {output_v2}")
    return 1e6 * math.sqrt(output_v2) / gain


def total_uv(terms):
    """Root sum of squares of uncorrelated terms in uV."""
    if not terms:
        raise NoiseError("no noise terms")
    for name, value in terms.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise NoiseError(f"term {name} is not a noise value: {value}")
    return math.sqrt(sum(value ** 2 for value in terms.values()))


# BENCH

MDAC_LINE = """xdut INP INN GATEP GATEN OUTP OUTN {fbp} {fbn} {cmo} {cmi} PH1 PH1B PH1E PH2 PH2B
+ REFP_GATE_P0 REFP_GATE_P1 REFP_GATE_P2 REFP_GATE_P3 REFP_GATE_P4 REFP_GATE_P5 REFP_GATE_P6 REFP_GATE_P7 REFN_GATE_P0 REFN_GATE_P1 REFN_GATE_P2 REFN_GATE_P3 REFN_GATE_P4 REFN_GATE_P5 REFN_GATE_P6 REFN_GATE_P7
+ REFP_GATE_N0 REFP_GATE_N1 REFP_GATE_N2 REFP_GATE_N3 REFP_GATE_N4 REFP_GATE_N5 REFP_GATE_N6 REFP_GATE_N7 REFN_GATE_N0 REFN_GATE_N1 REFN_GATE_N2 REFN_GATE_N3 REFN_GATE_N4 REFN_GATE_N5 REFN_GATE_N6 REFN_GATE_N7
+ DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
+ REFP REFN VCM VCMI BP BPC BNC BN BCM VDD 0 mdac
xdrive D0 D1 D2 D3 D4 D5 D6 D7 DITHER DITHER_EN PH1 PH2 DACEN PH1B PH2B
+ REFP_GATE_P0 REFP_GATE_P1 REFP_GATE_P2 REFP_GATE_P3 REFP_GATE_P4 REFP_GATE_P5 REFP_GATE_P6 REFP_GATE_P7 REFN_GATE_P0 REFN_GATE_P1 REFN_GATE_P2 REFN_GATE_P3 REFN_GATE_P4 REFN_GATE_P5 REFN_GATE_P6 REFN_GATE_P7
+ REFP_GATE_N0 REFP_GATE_N1 REFP_GATE_N2 REFP_GATE_N3 REFP_GATE_N4 REFP_GATE_N5 REFP_GATE_N6 REFP_GATE_N7 REFN_GATE_N0 REFN_GATE_N1 REFN_GATE_N2 REFN_GATE_N3 REFN_GATE_N4 REFN_GATE_N5 REFN_GATE_N6 REFN_GATE_N7
+ DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
+ VDD 0 mdacdrive
xbias IREF FAST VCM VCMI BP BPC BNC BN BCM BCM BIASP VDD 0 bias
"""

SOURCES = """vdd VDD 0 {vdd}
vrefp REFPS 0 0.8 ac {refp_ac}
rrefp REFPS REFP 5
vrefn REFNS 0 0.3 ac {refn_ac}
rrefn REFNS REFN 5
vvcm VCMS 0 0.55 ac {vcm_ac}
rvcm VCMS VCM 20
vvcmi VCMI 0 0.25 ac {vcmi_ac}
iref VDD IREF 10u
vfast FAST 0 {fast}
vph1 PH1 0 {ph1}
vph1e PH1E 0 {ph1e}
vph2 PH2 0 {ph2}
vdacen DACEN 0 {ph2}
vgatep GATEP 0 {gate}
vgaten GATEN 0 {gate}
vinp INPS 0 0.55 ac {inp_ac}
rinp INPS INP 25
vinn INNS 0 0.55 ac {inp_ac}
rinn INNS INN 25
vdither DITHER 0 0
vdithen DITHER_EN 0 0
rlp OUTP LP 100
xclp LP 0 cap_cmim w=16.28u l=16.28u
rln OUTN LN 100
xcln LN 0 cap_cmim w=16.28u l=16.28u
"""

# Code k = +1 (D0 to D4 high), so that a differential reference step moves the
# residue by G/4 and gives the gain from ports alone. The dither latches hold through
# PH2 and have no DC state of their own. The operating point put a dither unit on
# REFN and its twin on REFP with the enable latch half way (0.62 V), which moved the
# gain from 4.0 to 3.0; nodesets were lost to gmin stepping in the slow range. 1 kohm
# on each latch's store node holds it low, so the units rest on VCM as when disabled.
CODE = "".join(f"vd{m} D{m} 0 {'{vdd}' if m <= 4 else 0}\n" for m in range(8)) + \
    "rhold_enable xdrive.xenable_latch.store 0 1k\nrhold_dither xdrive.xdither_latch.store 0 1k\n"


def deck_capacitance(header, netlist, vdd, fast):
    """PH1 with the top plates open: sources on the summing nodes give the capacitors."""
    instance, sum_p, sum_n = ota_instance(netlist, header)
    lines = ["keivo noise: capacitors in PH1", f".include {header}", f".include {netlist}"]
    levels = dict(vdd=vdd, fast=fast * vdd, ph1=vdd, ph1e=0, ph2=0, gate=1.5 * vdd,
                  refp_ac=0, refn_ac=0, vcm_ac=0, vcmi_ac=0, inp_ac=1)
    lines.append(MDAC_LINE.format(fbp="OUTP", fbn="OUTN", cmo="CMI", cmi="CMI"))
    lines.append(CODE.format(vdd=vdd))
    lines.append(SOURCES.format(**levels))
    lines.append(f"""
* The VCMI decoupling would read as summing-node capacitance, so the top-plate
* switches stay open and the summing nodes are driven here instead. Both inputs
* move together, so each summing node sees its own Cs whichever input it samples. Cs, Cf and Cd
* come from 1 MHz. Cp is the rest of the summing-node admittance at 30 MHz, because
* below about 10 MHz the open-loop OTA in PH1 multiplies its input capacitance by
* Miller feedback, and above about 100 MHz the switch resistances spoil the
* subtraction. Cp is flat within 3% from 10 to 30 MHz.
vsump xdut.{sum_p} 0 0.25 ac 0
vsumn xdut.{sum_n} 0 0.25 ac 0

.control
set wr_singlescale
set wr_vecnames
op
ac lin 3 1meg 1.002meg
let cs = real(abs(i(vsump))/(2*pi*frequency))
alter vinp ac = 0
alter vinn ac = 0
alter vvcm ac = 1
ac lin 3 1meg 1.002meg
let cfd = real(abs(i(vsump))/(2*pi*frequency))
alter vvcm ac = 0
alter vinp ac = 1
alter vinn ac = 1
ac lin 3 30meg 30.06meg
let ycs = i(vsump)
alter vinp ac = 0
alter vinn ac = 0
alter vvcm ac = 1
ac lin 3 30meg 30.06meg
let ycfd = i(vsump)
alter vvcm ac = 0
alter vsump ac = 0.5
alter vsumn ac = -0.5
ac lin 3 30meg 30.06meg
let cp = real(imag(-i(vsump)/0.5 - ac3.ycs - ac4.ycfd)/(2*pi*frequency))
wrdata caps.dat ac1.cs ac2.cfd cp
.endc
.end
""")
    return "\n".join(lines)


def _read_with_includes(path, depth=0):
    path = Path(path)
    text = path.read_text().lower()
    if depth < 3:
        for name in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE):
            candidate = path.parent / name.strip("'\"")
            if candidate.is_file():
                text += "\n" + _read_with_includes(candidate, depth + 1)
    return text


def _mdac_lines(*files):
    text = "\n".join(_read_with_includes(path) for path in files if path)
    body = re.search(r"^\.subckt\s+mdac\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise NoiseError("no mdac subcircuit in the netlist")
    return re.sub(r"\n\+", " ", body.group(1)).splitlines()


def ota_instance(*files):
    """The ota instance inside mdac and its two input nets (the summing nodes).

    The extracted core is flat: there the instance is None and the summing nodes are
    the labelled nets sum_n and sum_p, in the order of the ota's inputs.
    """
    lines = _mdac_lines(*files)
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[0].startswith("x") and words[-1] == "ota":
            return words[0], words[1], words[2]
    nets = {word for line in lines for word in line.split()[1:]}
    if {"sum_n", "sum_p"} <= nets:
        return None, "sum_n", "sum_p"
    raise NoiseError("no ota instance in mdac, and no summing nodes sum_n and sum_p")


# Nets of the OTA's first stage in the extracted core (labels xota_NET)
FIRST_NETS = re.compile(r"xota_(fa|fb|sa|sb|tail|o1a|o1b|sk\w+)")


def flat_groups(*files):
    """First-stage, second-stage and rppd noise vectors of a flat extracted core.

    Devices are told apart by their nets: a first-stage device has a channel end on a
    first-stage net, the second stage is gated by O1A, O1B or CMI and drives an
    output or its own stack, and the nulling resistors end on O1A or O1B.
    """
    first, second, resistors = [], [], []
    for line in _mdac_lines(*files):
        words = line.split()
        if len(words) < 4 or not words[0].startswith("x"):
            continue
        model = next((word for word in words if word.startswith(("sg13_lv_", "rppd"))), None)
        if model == "rppd" and {"xota_o1a", "xota_o1b"} & set(words[1:3]):
            resistors.append(f"onoise_n.xdut.{words[0]}.nr1")
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = words[1:4]
            vector = f"onoise_n.xdut.{words[0]}.n{model}"
            if FIRST_NETS.fullmatch(drain) or FIRST_NETS.fullmatch(source):
                first.append(vector)
            elif gate in ("xota_o1a", "xota_o1b", "cmi") and {drain, source} <= {"outp", "outn", "xota_so1", "xota_so2", "vdd", "vss"}:
                second.append(vector)
    if not first or not second or len(resistors) != 2:
        raise NoiseError(f"the flat core gave {len(first)} first-stage, {len(second)} second-stage and {len(resistors)} nulling devices")
    return first, second + resistors, resistors


def noise_groups(netlist, header):
    """(first-stage vectors, second-stage vectors, rppd vectors) of the OTA."""
    instance = ota_instance(netlist, header)[0]
    if instance is None:
        return flat_groups(netlist, header)
    return ([device_vector(instance, device) for device in FIRST_STAGE],
            [device_vector(instance, device) for device in SECOND_STAGE],
            [device_vector(instance, device) for device in ("xrz1", "xrz2")])


def device_vector(instance, device):
    if device.startswith("xrz"):
        return f"onoise_n.xdut.{instance}.{device}.nr1"
    kind = "pmos" if device in PMOS else "nmos"
    return f"onoise_n.xdut.{instance}.{device}.nsg13_lv_{kind}"


def deck_noise(header, netlist, vdd, fast):
    """PH2 with the loops closed: output noise and the stage gain."""
    instance, sum_p, sum_n = ota_instance(netlist, header)
    lines = ["keivo noise: PH2 output noise", f".include {header}", f".include {netlist}"]
    levels = dict(vdd=vdd, fast=fast * vdd, ph1=0, ph1e=0, ph2=vdd, gate=0,
                  refp_ac=0.5, refn_ac=-0.5, vcm_ac=0, vcmi_ac=0, inp_ac=0)
    lines.append(MDAC_LINE.format(fbp="OUTP", fbn="OUTN", cmo="CMI", cmi="CMI"))
    lines.append(CODE.format(vdd=vdd))
    lines.append(SOURCES.format(**levels))
    lines.append("""
* The summing nodes and CMO float in PH2. Noiseless resistors give them the levels
* that the PH1 reset and the refresh capacitors leave, with corners below 2 kHz.
rsump xdut.{sum_p} VCMI 100meg noisy=0
rsumn xdut.{sum_n} VCMI 100meg noisy=0
bcmo CMOS 0 v=v(BCM) - v(VCM) + 0.5*(v(OUTP) + v(OUTN))
rcmo CMOS CMI 100meg noisy=0

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 100k 200k
let gain = real(4*abs((v(outp) - v(outn))/(v(refp) - v(refn))))
wrdata gain.dat gain
noise v(OUTP,OUTN) vrefp dec 40 10k 10g 1
setplot noise1
wrdata noise.dat onoise_spectrum {vectors}
.endc
.end
""".replace("{vectors}", " ".join(sum(noise_groups(netlist, header)[:2], [])))
     .replace("{sum_p}", sum_p).replace("{sum_n}", sum_n))
    return "\n".join(lines)


def prepare_spiceinit(workdir):
    """Keep the .spiceinit that signoff left (it loads the OSDI models) and force one thread."""
    path = workdir / ".spiceinit"
    lines = path.read_text().splitlines() if path.is_file() else []
    if not any(line.strip().startswith("osdi") for line in lines):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines += [f"osdi {model}" for model in sorted(kit.glob("*.osdi"))]
    lines = [line for line in lines if "num_threads" not in line] + ["set num_threads=1"]
    path.write_text("\n".join(lines) + "\n")


def run(deck_text, name, workdir):
    path = workdir / name
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True, text=True)
    (workdir / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise NoiseError(f"{name}: ngspice failed, see {name}.log")


def group_power(columns, vectors):
    """Output noise power in V^2 of a group of OTA devices, both sides."""
    total = 0.0
    for name in vectors:
        if name not in columns:
            raise NoiseError(f"no noise vector {name}")
        total += integrate_density(columns["frequency"], columns[name])
    return total


def estimate(workdir, header, netlist, vdd, temp_c, fast):
    """Input-referred noise terms (uV), their total, the stage gain and the capacitors (F)."""
    run(deck_capacitance(header, netlist, vdd, fast), "caps.sp", workdir)
    caps = wrdata.read(workdir / "caps.dat", ["ac1.cs", "ac2.cfd", "cp"])
    run(deck_noise(header, netlist, vdd, fast), "noise.sp", workdir)
    gain = float(wrdata.read(workdir / "gain.dat", ["gain"])["gain"][0])
    columns = wrdata.read(workdir / "noise.dat", ["frequency", "onoise_spectrum"])

    # Cd is half a unit and Cf two units, so Cf = 4 Cd by construction.
    cs = float(caps["ac1.cs"][0])
    cf = 0.8 * float(caps["ac2.cfd"][0])
    cd = 0.2 * float(caps["ac2.cfd"][0])
    cp = max(float(caps["cp"][0]), 0.0)

    first, second, resistors = noise_groups(netlist, header)
    first_v2 = group_power(columns, first)
    second_v2 = group_power(columns, second)
    for vector in resistors:
        if float(np.max(columns[vector])) <= 0:
            raise NoiseError(f"the rppd nulling resistor {vector} makes no noise in .noise")

    terms = ktc_terms(temp_c, cs, cf, cd, cp, gain)
    terms["ota_first_uv"] = input_referred_uv(first_v2, gain)
    terms["ota_second_uv"] = input_referred_uv(second_v2, gain)
    return terms, total_uv(terms), gain, {"cs": cs, "cf": cf, "cd": cd, "cp": cp}


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        fast = float(os.environ.get("SIGNOFF_FAST_RANGE", "1"))
    except (KeyError, ValueError) as error:
        print(f"noise: missing or bad environment: {error}", file=sys.stderr)
        return 2
    prepare_spiceinit(workdir)

    try:
        terms, total, gain, caps = estimate(workdir, header, netlist, vdd, temp_c, fast)
        print("noise: estimate from .noise in PH2 plus sampled kT/C (no periodic noise analysis)")
        wrdata.figure("gain", gain)
        for name, value in caps.items():
            wrdata.figure(f"{name}_ff", value * 1e15)
        for name, value in terms.items():
            wrdata.figure(name, value)
        wrdata.figure("input_uv", total)
    except (NoiseError, wrdata.DataError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
