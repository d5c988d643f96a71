#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py                   regulator model parameters from block runs
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORE_FIXTURE = "benches/core_fixture.inc"
CORE_NETLIST = "spice/vitreg_core.spice"
OSDI = os.path.join(ROOT, "build", "model", "vitreg.osdi")

ONE_MEG = 1.0e6
OMEGA = 2 * math.pi * ONE_MEG
LOW_FREQUENCY = 1.0e3
LOAD_CURRENT = 5.0e-3
TEMPERATURE_STEP = 25.0
DVTH_STEP = 0.01
TAIL_STEP = 1.0e-3
TAIL_FREQUENCY = 1.0e5
SENSE_STEP = 1.0e-3
NOISE_START = 1.0e3
NOISE_STOP = 1.0e7

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\S+)\s*=\s*({NUMBER})(?:\s*,\s*({NUMBER}))?\s*$")


def printed_value(match):
    """The real or complex value of one PRINTED match."""
    value = float(match.group(2))
    if match.group(3) is not None:
        value = complex(value, float(match.group(3)))
    return value


def parse_printed(text):
    """Values printed as 'name = value' or 'name = real,imaginary'."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = printed_value(match)
    return values


def take(values, name):
    key = name.lower()
    if key not in values:
        raise ModelError(f"no value printed for {name}")
    value = values[key]
    if isinstance(value, complex):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ModelError(f"{name} is not finite")
    elif not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def take_real(values, name):
    value = take(values, name)
    return value.real if isinstance(value, complex) else value


def spiceinit(folder, osdi=False):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
             "set enable_noisy_r"]
    if osdi:
        if not os.path.isfile(OSDI):
            raise ModelError(f"{OSDI} is missing, run make model")
        lines.append(f"osdi {OSDI}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


ERROR_MARKS = ("simulation(s) aborted", "no convergence", "timestep too small",
               "could not find", "segmentation fault")


def run_ngspice(folder, name, text, osdi=False):
    """Run one deck in `folder` and return its whole output."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, osdi)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in output.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or any(mark in lower for mark in ERROR_MARKS):
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    return output


def run_deck(folder, name, text, osdi=False):
    """Run one deck in `folder` and return what it printed."""
    return parse_printed(run_ngspice(folder, name, text, osdi))


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD",
             "temp": "SIGNOFF_TEMP", "vbg": "SIGNOFF_VBG"}
    settings = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise ModelError(f"{variable} is not set")
        settings[key] = value
    for key in ("vdd", "temp", "vbg"):
        try:
            settings[key] = float(settings[key])
        except ValueError:
            raise ModelError(f"{names[key]} is not a number: {settings[key]}") from None
    for key in ("header", "netlist"):
        if not os.path.isfile(settings[key]):
            raise ModelError(f"{names[key]} names no file: {settings[key]}")
    return settings


def run_settings():
    """Run folder, corner, supply and reference input of a command bench."""
    settings = {}
    for key in ("DIR", "CORNER", "VDD", "VBG"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise ModelError(f"SIGNOFF_{key} is not set")
        settings[key.lower()] = value
    settings["vdd"] = float(settings["vdd"])
    settings["vbg"] = float(settings["vbg"])
    return settings


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CORE_NODES = {
    "vin": "vin", "vout": "vout", "gate": "xdut.gate", "vflt": "xdut.vflt",
    "vref": "xdut.vref", "ntail": "xdut.ntail", "integ": "xdut.xamp.integ",
    "mirror": "xdut.xamp.mirror", "tail": "xdut.xamp.tail", "sense": "xdut.sense",
}


def core_fixture(folder, core_file, search=True, name="core_fixture_model.inc"):
    """The core fixture with its core netlist swapped for `core_file`, and
    without its trim search when `search` is false."""
    with open(os.path.join(ROOT, CORE_FIXTURE)) as handle:
        text = handle.read()
    if f".include {CORE_NETLIST}" not in text or ".control" not in text:
        raise ModelError(f"{CORE_FIXTURE} no longer has its core include and search")
    text = text.replace(f".include {CORE_NETLIST}", f".include {core_file}")
    if not search:
        text = text[:text.index(".control")]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def psrr_deck(settings, title, fixture, extra="", nodes=True, load=LOAD_CURRENT):
    """The psrr bench's circuit: calibrated code, done high, ripple on vin."""
    probes = " ".join(f"v({node})" for node in CORE_NODES.values()) if nodes else "v(vin) v(vout)"
    return f"""* {title}
.include {settings['header']}
{extra}
.include {fixture}

.param iload = {load:g}
vtie  vout fb 0
rload vout 0 {{1.1/max(iload, 1.1n)}}

.control
alterparam acin = 1
reset
op
print {probes}
print i(vsupply)
echo "calibrated_code = $trial"
ac dec 20 1k 100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt vin vout
.endc
.end
"""


def search_control(before_op="", after_op=""):
    """The trim search as the logic makes it, on operating points of whatever
    core the deck holds: each bit from 5 to 0 is set and cleared when cmp is
    high (VREF above VBG). The code ends in $trial."""
    return f"""set trial = 0
let bit = 5
dowhile bit >= 0
  let weight = 2^bit
  let next = $trial + weight
  set trial = "$&next"
  alterparam code = $trial
  reset
{before_op}  op
{after_op}  if v(cmp) > v(vin)/2
    let next = $trial - weight
    set trial = "$&next"
  end
  let bit = bit - 1
end
"""


def corner_lines(header):
    """The corner's .temp, .param and .option lines of the signoff header,
    without the kit's models, which the behavioural core does not use."""
    with open(header) as handle:
        lines = [line.rstrip() for line in handle
                 if line.lower().startswith((".temp", ".param", ".option"))]
    if not any(line.lower().startswith(".temp") for line in lines):
        raise ModelError(f"{header} sets no temperature")
    return "\n".join(lines)


def model_psrr_deck(settings, folder, parameters, load=LOAD_CURRENT):
    """The psrr bench's circuit around the Verilog-A core."""
    fixture = core_fixture(folder, os.path.join(ROOT, "model", "vitreg_core_model.spice"))
    extra = corner_lines(settings["header"]) + f"\n.include {parameters}"
    deck = psrr_deck(settings, "vitreg model psrr", fixture, nodes=False, load=load)
    return deck.replace(f".include {settings['header']}", extra)


def core_deck(settings, load=LOAD_CURRENT):
    return psrr_deck(settings, "vitreg model parameters: core operating point",
                     os.path.join(ROOT, CORE_FIXTURE), extra=f".include {settings['netlist']}",
                     load=load)


def bench_deck(settings, bench, load, folder, parameters=None):
    """One of the project's bench decks at `load`, on the transistor core, or
    on the model when `parameters` names its parameter file. The model has no
    transistor nodes, so the bench's headroom probes are left out there."""
    path = os.path.join(ROOT, "benches", f"{bench}.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    include = f".include {CORE_FIXTURE}"
    if include not in lines or not any(line.startswith(".param iload") for line in lines):
        raise ModelError(f"{path} no longer includes the core fixture or sets iload")
    if parameters is None:
        fixture = [f".include {settings['header']}", f".include {settings['netlist']}",
                   f".include {os.path.join(ROOT, CORE_FIXTURE)}"]
    else:
        os.makedirs(folder, exist_ok=True)
        model = core_fixture(folder, os.path.join(ROOT, "model", "vitreg_core_model.spice"))
        fixture = [corner_lines(settings["header"]), f".include {parameters}", f".include {model}"]
        lines = [line.replace("v(xdut.gate)", "n.xdut.ncore#gate") for line in lines
                 if "vds_" not in line and line.strip() != "op"]
    text = []
    for line in lines:
        if line == include:
            text.extend(fixture)
        elif line.startswith(".param iload"):
            text.append(f".param iload = {load:g}")
        else:
            text.append(line)
    if parameters is not None and "xdut.xamp" in "\n".join(text):
        raise ModelError(f"{path} probes transistor nodes that the model lacks")
    return "\n".join(text) + "\n"


def amplifier_ports(op):
    """The amplifier's ports held at the core's operating point."""
    held = {"vin": op["vin"], "ntail": op["ntail"], "vref": op["vref"], "inp": op["vflt"],
            "inn": op["vout"], "gate": op["gate"], "sense": op["sense"]}
    sources = "\n".join(f"v{port:<6} {port:<6} 0 dc {value:.10g} ac 0" for port, value in held.items())
    return held, sources


def tail_drive(port, level, step):
    """A drive of `port` at TAIL_FREQUENCY, then an operating point with the
    port raised by `step`, printing the tail devices' currents and the
    port's own."""
    devices = " ".join(f"@m.xamp.{name}.{NFET}[id]" for name in ("xm1", "xm2", "xm6"))
    return f"""alter v{port} acmag = 1
ac lin 1 {TAIL_FREQUENCY:g} {TAIL_FREQUENCY:g}
echo "drive {port}_low"
print i(vgate)
alter v{port} acmag = 0
alter v{port} dc = {level + step:.10g}
op
echo "drive {port}_step"
print {devices} i(v{port})
alter v{port} dc = {level:.10g}"""


def amplifier_deck(settings, op):
    """vitreg_erramp alone, every port held at the core's operating point."""
    held, sources = amplifier_ports(op)
    probes = []
    for device, model in (("xm0", NFET), ("xm1", NFET), ("xm2", NFET), ("xm3", PFET),
                          ("xm4", PFET), ("xm5", PFET), ("xm6", NFET), ("xmi0", NFET),
                          ("xmi2", NFET), ("xmi4", "msky130_fd_pr__pfet_01v8_lvt")):
        for quantity in ("id", "gm", "gds"):
            probes.append(f"@m.xamp.{device}.{model}[{quantity}]")
    drives = []
    for port in held:
        drives.append(f"""alter v{port} acmag = 1
ac lin 1 {ONE_MEG:g} {ONE_MEG:g}
echo "drive {port}"
print i(vgate) i(vinp) v(xamp.integ) v(xamp.mirror) v(xamp.tail)
alter v{port} acmag = 0""")
    return f"""* vitreg model parameters: error amplifier block
.include {settings['header']}
.include {settings['netlist']}

{sources}
vdone  done   0 dc {settings['vdd']:.10g}
xamp vin 0 ntail done vref inp inn gate sense vitreg_erramp

.control
op
echo "drive op"
print {' '.join(probes[:15])}
print {' '.join(probes[15:])}
print v(xamp.integ) v(xamp.mirror) v(xamp.tail) i(vsense)
{chr(10).join(drives)}
{tail_drive("ntail", held["ntail"], TAIL_STEP)}
{tail_drive("sense", held["sense"], SENSE_STEP)}
alter vdone dc = 0
op
echo "drive fast"
print @m.xamp.xmf2.{NFET}[gm] @m.xamp.xmi2.{NFET}[gm]
.endc
.end
"""


def pass_deck(settings, op):
    held = {"vin": op["vin"], "gate": op["gate"], "vout": op["vout"]}
    sources = "\n".join(f"v{port:<5} {port:<5} 0 dc {value:.10g} ac 0" for port, value in held.items())
    sources += f"\nvsense sense 0 dc {op['sense']:.10g}"
    sources += f"\nvntail ntail 0 dc {op['ntail']:.10g}\nvcal   cal   0 dc 0\nvdone  done  0 dc {op['vin']:.10g}"
    device = f"@m.xpass.xmp.{PFET}"
    drives = []
    for port in held:
        for frequency in (LOW_FREQUENCY, ONE_MEG):
            drives.append(f"""alter v{port} acmag = 1
ac lin 1 {frequency:g} {frequency:g}
echo "drive {port} {frequency:g}"
print i(vvin) i(vgate) i(vvout) i(vsense)
alter v{port} acmag = 0""")
    return f"""* vitreg model parameters: pass device block
.include {settings['header']}
.include {settings['netlist']}

{sources}
xpass vin 0 gate vout sense ntail cal done vitreg_pass

.control
op
echo "drive op"
print {device}[id] {device}[gm] {device}[gds] i(vvout)
{chr(10).join(drives)}
alter vdone dc = 0
op
echo "drive last"
print i(vvout)
alter vcal dc = {op['vin']:.10g}
op
echo "drive search"
print i(vvout)
.endc
.end
"""


def offset_netlist(folder, netlist):
    """A copy of the cells with gate sources on M1 and on the lvt pair.

    M1 is found as the lvt device with gate sense and drain kick, and the pair
    as the diode-connected lvt devices on vref and the stage midpoint, in the
    extracted netlist and the schematic alike.
    """
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    output = []
    inside = None
    found = {"m1": 0, "pair": 0}
    pair_gates = set()
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        if words and words[0].lower() == ".ends":
            if pair_gates and inside:
                for gate in sorted(pair_gates):
                    output.append(f"vdvthpair_{gate} {gate} {gate}_dvth dc {{dvth_pair_probe}}")
                pair_gates = set()
            inside = None
        if len(words) >= 6 and words[0][0].lower() == "x" and "nfet_01v8_lvt" in words[5].lower():
            drain, gate, source = words[1], words[2], words[3]
            if gate == "sense" and drain == "kick":
                words[2] = "sense_dvth"
                output.append(" ".join(words))
                output.append("vdvthm1 sense sense_dvth dc {dvth_m1_probe}")
                found["m1"] += 1
                continue
            if gate in ("vref", "mid", "xrefstage_mid") and (gate == drain or gate == source):
                words[2] = f"{gate}_dvth"
                pair_gates.add(gate)
                output.append(" ".join(words))
                found["pair"] += 1
                continue
        output.append(line)
    if found["m1"] != 1 or found["pair"] < 2:
        raise ModelError(f"offset copy found {found['m1']} M1 and {found['pair']} pair devices")
    path = os.path.join(folder, "cells_offset.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(output) + "\n")
    return path


def code_levels(vdd, code, cal):
    """(source, node, level) of the code bits, cal and done."""
    levels = [(f"vcode{bit}", f"code{bit}", vdd if (code >> bit) & 1 else 0.0) for bit in range(6)]
    return levels + [("vcal", "cal", vdd * cal), ("vdone", "done", vdd * (1 - cal))]


def code_sources(vdd, code, cal):
    return "\n".join(f"{source} {node} 0 dc {level:.10g}"
                     for source, node, level in code_levels(vdd, code, cal))


def set_code(vdd, code, cal):
    return "\n".join(f"alter {source} dc = {level:.10g}"
                     for source, _, level in code_levels(vdd, code, cal))


def reference_with_load(op, vdd, code, amplifier_input="vflt"):
    """The reference core at `code` with the amplifier as its load, the
    amplifier's other ports held at the core's operating point."""
    return f"""vvin  vin  0 dc {op['vin']:.10g} ac 1
vinn  inn  0 dc {op['vout']:.10g}
vgate gate 0 dc {op['gate']:.10g}
vsense sense 0 dc {op['sense']:.10g}
{code_sources(vdd, code, 0)}
xref vin 0 cal 0 done nbias ntail vref vflt code5 code4 code3 code2 code1 code0 vitreg_ref
xamp vin 0 ntail done vref {amplifier_input} inn gate sense vitreg_erramp"""


REFERENCE_POINTS = [("low", 0, 0), ("mid", 32, 0)]


def reference_deck(settings, netlist, op, code):
    """The reference core with the amplifier as its load, at several codes,
    temperatures and threshold offsets."""
    vdd = settings["vdd"]
    temp = settings["temp"]
    probes = "v(vref) v(xref.trim) v(xref.sense)"
    steps = []
    for name, point_code, cal in REFERENCE_POINTS:
        steps.append(f"{set_code(vdd, point_code, cal)}\nop\necho \"point {name}\"\nprint {probes}")
    steps.append(f"{set_code(vdd, code, 1)}\nop\necho \"point code_cal\"\nprint {probes}")
    steps.append(set_code(vdd, code, 0))
    for name, offset in (("temp_low", -TEMPERATURE_STEP), ("temp_high", TEMPERATURE_STEP)):
        steps.append(f"option temp = {temp + offset:g}\nop\necho \"point {name}\"\nprint {probes}")
    steps.append(f"option temp = {temp:g}\nop\necho \"point nominal\"\nprint {probes}")
    steps.append(f"alter v.xref.vdvthm1 dc = {DVTH_STEP:g}")
    steps.append("op\necho \"point dvth_m1\"\nprint " + probes)
    steps.append("alter v.xref.vdvthm1 dc = 0")
    steps.append("op\necho \"point dvth_zero\"\nprint " + probes)
    return f"""* vitreg model parameters: reference core
.include {settings['header']}
.include {netlist}

.param dvth_m1_probe = 0
.param dvth_pair_probe = 0
{reference_with_load(op, vdd, code)}

.control
op
print v(vref) v(xref.trim) v(xref.sense)
ac lin 1 {ONE_MEG:g} {ONE_MEG:g}
echo "point ripple"
print v(ntail) v(vref)
ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}
echo "point ripple_low"
print v(ntail) v(vref)
alter vvin acmag = 0
{chr(10).join(steps)}
.endc
.end
"""


def filter_deck(settings, op, code):
    """Admittance seen from vflt with the filter open and bypassed."""
    vdd = settings["vdd"]
    steps = []
    for name, done in (("done_high", 1), ("done_low", 0)):
        steps.append(f"""alter vdone dc = {vdd * done:.10g}
op
ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}
echo "point filter_{name}"
print i(vflt)""")
    return f"""* vitreg model parameters: reference filter
.include {settings['header']}
.include {settings['netlist']}

vvin  vin  0 dc {op['vin']:.10g}
vflt  vflt 0 dc {op['vflt']:.10g} ac 1
{code_sources(vdd, code, 0)}
xref vin 0 cal 0 done nbias ntail vref vflt code5 code4 code3 code2 code1 code0 vitreg_ref

.control
{chr(10).join(steps)}
.endc
.end
"""


def pair_deck(settings, netlist, code, offset):
    vdd = settings["vdd"]
    return f"""* vitreg model parameters: pair threshold offset
.include {settings['header']}
.include {netlist}

.param dvth_m1_probe = 0
.param dvth_pair_probe = {offset:g}
vvin vin 0 dc {vdd:.10g}
{code_sources(vdd, code, 0)}
xref vin 0 cal 0 done nbias ntail vref vflt code5 code4 code3 code2 code1 code0 vitreg_ref

.control
op
print v(vref) v(xref.trim) v(xref.sense)
.endc
.end
"""


def noise_lines(output, source, table, spectrum="onoise_spectrum"):
    return f"""noise v({output}) {source} dec 10 {NOISE_START:g} {NOISE_STOP:g}
setplot previous
wrdata {table} {spectrum}"""


def reference_noise_deck(settings, op, code):
    """Noise at vref and at vflt of the reference core, the amplifier as its
    load, done high."""
    vdd = settings["vdd"]
    return f"""* vitreg model parameters: reference noise
.include {settings['header']}
.include {settings['netlist']}

{reference_with_load(op, vdd, code)}

.control
option sparse
set wr_singlescale
set wr_vecnames
op
{noise_lines("vref", "vvin", "noise_vref.txt")}
{noise_lines("vflt", "vvin", "noise_vflt.txt")}
.endc
.end
"""


def amplifier_noise_deck(settings, op, code):
    """Noise of the amplifier with its tail bias from the reference core, as
    the current into the held gate referred to inp; inp, inn and the gate are
    held at the core's operating point."""
    vdd = settings["vdd"]
    return f"""* vitreg model parameters: amplifier noise
.include {settings['header']}
.include {settings['netlist']}

vinp  inp  0 dc {op['vflt']:.10g} ac 1
hgate gate_current 0 vgate 1
{reference_with_load(op, vdd, code, amplifier_input="inp")}

.control
option sparse
set wr_singlescale
set wr_vecnames
op
{noise_lines("gate_current", "vinp", "noise_amp.txt", "inoise_spectrum")}
.endc
.end
"""


def read_spectrum(path, name):
    """Frequency and density columns of a noise table."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no noise table")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 4 or rows[0] != ["frequency", name]:
        raise ModelError(f"{path}: not a table of frequency and {name}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise ModelError(f"{path}: densities that are not finite and positive")
    return data[:, 0], data[:, 1]


def white_and_flicker(frequency, power, low, high):
    """White level w and 1/f coefficient k of a power density w + k/f over
    [low, high], fitted with relative weights; neither goes negative."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    mask = (frequency >= low) & (frequency <= high) & (power > 0)
    if np.count_nonzero(mask) < 3:
        raise ModelError(f"fewer than three noise points between {low:g} and {high:g} Hz")
    f, s = frequency[mask], power[mask]
    design = np.vstack([1.0 / s, 1.0 / (f * s)]).T
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if flicker < 0:
        white, flicker = float(np.exp(np.mean(np.log(s)))), 0.0
    elif white < 0:
        white, flicker = 0.0, float(np.exp(np.mean(np.log(s * f))))
    return float(white), float(flicker)


# ------------------------------------------------------------------------------
# Reading the printed points
# ------------------------------------------------------------------------------

def sections_from_log(path, heading):
    """Values printed under each heading line, keyed by heading(words)."""
    sections = {}
    current = None
    with open(path) as handle:
        for line in handle:
            stripped = line.strip()
            key = heading(stripped.split())
            if key is not None:
                current = key
                sections[current] = {}
                continue
            match = PRINTED.match(stripped)
            if match and current is not None:
                sections[current][match.group(1).lower()] = printed_value(match)
    return sections


def points_from_log(path):
    """Values printed after each 'point NAME' line of a log."""
    return sections_from_log(
        path, lambda words: words[1] if len(words) >= 2 and words[0] == "point" else None)


def drives_from_log(path, marker):
    """Values printed after each 'MARKER PORT [FREQUENCY]' line of a log."""
    return sections_from_log(
        path, lambda words: " ".join(words[1:]) if len(words) >= 2 and words[0] == marker
        else None)


def block(blocks, name):
    if name not in blocks or not blocks[name]:
        raise ModelError(f"no values printed for {name}")
    return blocks[name]


# ------------------------------------------------------------------------------
# Derivations
# ------------------------------------------------------------------------------

def square_law(current, gm, vsg):
    """Threshold and factor of I = k (VSG - Vth)^2 through one operating point."""
    if current <= 0 or gm <= 0:
        raise ModelError(f"square law needs positive current and gm ({current}, {gm})")
    overdrive = 2 * current / gm
    return vsg - overdrive, current / overdrive ** 2


def quadratic(step, low, nominal, high):
    """First and second temperature terms through three equally spaced points."""
    first = (high - low) / (2 * step)
    second = (high - 2 * nominal + low) / (2 * step ** 2)
    return first, second


def pass_terms(current, gm, gds, vsg):
    """Threshold, factor and output term of
    I = k (VSG - Vth)^2 (1 + lambda (VSD - VSD0)) through one operating point."""
    vth, k_factor = square_law(current, gm, vsg)
    return vth, k_factor, gds / current


def trim_terms(trim_low, trim_mid, trim_code, trim_code_cal, code, vgs):
    """Trim gain, fixed units and half step from V(trim) at codes 0 and 32
    and at the calibrated code with cal low and high, all but the last with
    cal low, so the half step is inside the first two."""
    per_code = (trim_mid - trim_low) / 32
    if per_code <= 0:
        raise ModelError("trim voltage does not rise with the code")
    gain = per_code / vgs
    half = (trim_code - trim_code_cal) / per_code
    fixed = trim_low / per_code - half
    return gain, fixed, half


def sink_currents(idle, last, search):
    """Currents of the search's and the last cycle's output sinks, from the
    held output's source current with both off, with done low, and with cal
    high as well."""
    i_last = idle - last
    i_search = last - search
    if i_last <= 0 or i_search <= 0:
        raise ModelError(f"output sinks draw no current (last {i_last:.3e} A, search {i_search:.3e} A)")
    return i_search, i_last


def mirror_capacitance(p, amp_ac):
    """Mirror node capacitance to vin and to ground at 1 MHz.

    The drain current of M2 is rebuilt from its gate and drain moves against
    the tail node that the block run printed, so that the current which the
    tail node's own capacitance takes is not counted at the mirror. Driving
    inn gives the total, driving vin the part to vin.
    """
    gm2 = p["i_inn"] / p["s_inn"]
    gds2 = p["lambda_inn"] * p["i_inn"]

    def drain_current(drive, gate):
        tail = drive["v(xamp.tail)"]
        return gm2 * (gate - tail) + gds2 * (drive["v(xamp.mirror)"] - tail)

    gm3 = 2 * p["k_mirror"] * math.sqrt(p["i_inn"] / p["k_mirror"])
    inn = amp_ac["inn"]
    total = (-drain_current(inn, 1.0) / inn["v(xamp.mirror)"]).imag / OMEGA

    vin = amp_ac["vin"]
    current = drain_current(vin, 0.0)
    follow = vin["v(xamp.mirror)"]
    # (g + jwCv)(1 - follow) - jwCg follow = current, with Cg = total - Cv
    to_vin = ((current + 1j * OMEGA * total * follow - gm3 * (1 - follow))
              / (1j * OMEGA)).real
    to_vin = min(max(to_vin, 0.0), max(total, 0.0))
    return to_vin, max(total, 0.0) - to_vin


def supply_path(low, high):
    """Conductance g, capacitance c and time constant tau of a supply path
    g + j w c / (1 + j w tau), from its ripple at LOW_FREQUENCY (taken as
    real) and at 1 MHz."""
    rising = complex(high) - low.real
    if abs(rising) == 0:
        return low.real, 0.0, 0.0
    inverse = 1 / rising
    if inverse.imag >= 0:
        raise ModelError("supply path does not lead in phase at 1 MHz")
    capacitance = -1 / (OMEGA * inverse.imag)
    return low.real, capacitance, max(inverse.real * capacitance, 0.0)


def low_pass_tau(high, low):
    """Time constant of a first-order low pass from its responses at 1 MHz
    and at TAIL_FREQUENCY, where the integrator no longer acts."""
    if abs(high) == 0 or abs(low) == 0:
        raise ModelError("tail bias drive shows no response")
    ratio = complex(low) / complex(high)
    omega_low = 2 * math.pi * TAIL_FREQUENCY
    tau = (ratio - 1) / (1j * (OMEGA - ratio * omega_low))
    return max(tau.real, 0.0)


def tail_currents(amp):
    return sum(take_real(amp, f"@m.xamp.{name}.{NFET}[id]") for name in ("xm1", "xm2", "xm6"))


def noise_terms(p, noise):
    """White and 1/f densities of the reference, the filter and the
    amplifier's input from the block .noise runs.

    The filter's own noise is what vflt shows beyond the reference's noise
    through the filter, fitted below twice the filter's corner, where it
    stands clear of the amplifier's input capacitance."""
    frequency, vref = noise["vref"]
    _, vflt = noise["vflt"]
    p["ref_white"], p["ref_flicker"] = white_and_flicker(frequency, vref ** 2, 1.0e3, 1.0e5)
    capacitance = p["c_filter"] + max(p["c_inp_inp"], 0.0)
    corner = 1 / (2 * math.pi * p["r_filter"] * capacitance)
    through = 1 / (1 + (frequency / corner) ** 2)
    excess = vflt ** 2 / through - vref ** 2
    p["filter_white"], p["filter_flicker"] = white_and_flicker(frequency, excess, 1.0e3, 2 * corner)
    frequency, amplifier = noise["amp"]
    p["amp_white"], p["amp_flicker"] = white_and_flicker(frequency, amplifier ** 2, 1.0e4, 1.0e6)


def derive_from(values):
    """Model parameters from the measured values of every block run."""
    op = values["op"]
    amp = values["amp"]
    amp_ac = values["amp_ac"]
    passdev = values["pass"]
    pass_ac = values["pass_ac"]
    ref = values["ref"]
    pair = values["pair"]
    settings = values["settings"]
    p = {}

    # Reference
    p["tnom"] = settings["temp"]
    nominal = ref["nominal"]
    vgs1 = nominal["v(xref.sense)"]
    p["vgs1"] = vgs1
    p["vgs1_t1"], p["vgs1_t2"] = quadratic(TEMPERATURE_STEP, ref["temp_low"]["v(xref.sense)"],
                                           vgs1, ref["temp_high"]["v(xref.sense)"])

    def pair_voltage(point):
        return point["v(vref)"] - point["v(xref.trim)"]

    vpair = pair_voltage(nominal)
    p["vpair"] = vpair
    p["vpair_t1"], p["vpair_t2"] = quadratic(TEMPERATURE_STEP, pair_voltage(ref["temp_low"]), vpair,
                                             pair_voltage(ref["temp_high"]))
    shifted = ref["dvth_m1"]
    zero = ref["dvth_zero"]
    dvgs = shifted["v(xref.sense)"] - zero["v(xref.sense)"]
    p["vgs1_dvth"] = dvgs / DVTH_STEP
    if dvgs == 0:
        raise ModelError("M1 threshold offset did not move sense")
    p["vpair_slope"] = (pair_voltage(shifted) - pair_voltage(zero)) / math.log(
        shifted["v(xref.sense)"] / zero["v(xref.sense)"])
    p["vpair_dvth"] = (pair_voltage(pair["offset"]) - pair_voltage(pair["zero"])) / DVTH_STEP
    p["trim_gain"], p["trim_fixed"], p["trim_half"] = trim_terms(
        ref["low"]["v(xref.trim)"], ref["mid"]["v(xref.trim)"], nominal["v(xref.trim)"],
        ref["code_cal"]["v(xref.trim)"], values["code"], ref["low"]["v(xref.sense)"])

    # Reference's supply path: the mirror's output conductance at low
    # frequency, its capacitance at 1 MHz
    p["ref_g_vin"], p["ref_c_vin"], p["ref_tau"] = supply_path(ref["ripple_low"]["v(vref)"],
                                                               ref["ripple"]["v(vref)"])

    # Filter, seen from vflt at low frequency
    y_high = -values["filter"]["filter_done_high"]["i(vflt)"]
    y_low = -values["filter"]["filter_done_low"]["i(vflt)"]
    p["r_filter"] = 1 / y_high.real
    p["c_filter"] = y_high.imag / (2 * math.pi * LOW_FREQUENCY)
    p["g_bypass"] = max(y_low.real - y_high.real, 0.0)

    # Amplifier input charge at inp for a move of each port, 1 MHz
    for port in ("vin", "inp", "inn", "gate"):
        p[f"c_inp_{port}"] = (-amp_ac[port]["i(vinp)"]).imag / OMEGA

    # Tail and its ripple through ntail
    def device(name, model, quantity):
        return take_real(amp, f"@m.xamp.{name}.{model}[{quantity}]")

    i1, i2, i6 = (device(n, NFET, "id") for n in ("xm1", "xm2", "xm6"))
    g1, g2, g6 = (device(n, NFET, "gm") for n in ("xm1", "xm2", "xm6"))
    p["vin_op"] = op["vin"]
    p["i_tail"] = i1 + i2 + i6
    p["i_inp"], p["i_inn"], p["i_int"] = i1, i2, i6
    p["s_inp"], p["s_inn"], p["s_int"] = i1 / g1, i2 / g2, i6 / g6
    p["lambda_inp"], p["lambda_inn"], p["lambda_int"] = (
        device(name, NFET, "gds") / current for name, current in (("xm1", i1), ("xm2", i2), ("xm6", i6)))
    p["v_inp"], p["v_inn"] = op["vflt"], op["vout"]
    p["v_int"] = take_real(amp, "v(xamp.integ)")
    p["ntail_g_vin"], p["ntail_c_vin"], p["ntail_tau"] = supply_path(
        ref["ripple_low"]["v(ntail)"], ref["ripple"]["v(ntail)"])
    p["gm_tail"] = (tail_currents(values["amp_tail"]) - p["i_tail"]) / TAIL_STEP
    p["tail_tau"] = low_pass_tau(amp_ac["ntail"]["i(vgate)"], values["amp_ac_low"]["i(vgate)"])

    # Load-proportional tail: the replica's share of the pass current, what
    # the sense mirror adds to the tail for it, and the mirror's low pass
    sense_op = -take_real(amp, "i(vsense)")
    sense_step = -take_real(values["amp_sense"], "i(vsense)")
    if sense_step == sense_op:
        raise ModelError("sense step moved no current")
    tail_per_sense = (tail_currents(values["amp_sense"]) - p["i_tail"]) / (sense_step - sense_op)
    gate_drive = pass_ac[f"gate {LOW_FREQUENCY:g}"]
    p["k_sense"] = tail_per_sense * gate_drive["i(vsense)"].real / gate_drive["i(vvout)"].real
    p["sense_tau"] = low_pass_tau(amp_ac["sense"]["i(vgate)"], values["amp_sense_low"]["i(vgate)"])

    # Mirror M3 and output M4
    i3, gm3 = device("xm3", PFET, "id"), device("xm3", PFET, "gm")
    vmirror = take_real(amp, "v(xamp.mirror)")
    p["v_mirror"] = vmirror
    p["v_gate"] = op["gate"]
    p["vth_mirror"], p["k_mirror"] = square_law(abs(i3), gm3, op["vin"] - vmirror)
    p["ratio_out"] = abs(device("xm4", PFET, "id")) / abs(i3)
    p["g_mirror_vin"] = device("xm3", PFET, "gds")
    p["c_mirror_vin"], p["c_mirror_gnd"] = mirror_capacitance(p, amp_ac)

    # Gate node. The M5 diode, the output conductances and the capacitances
    # come from the gate currents of the block, less what M4 and the steering
    # of the shared tail add in the model: integ's move, and the drain moves
    # through each device's output conductance.
    i5, gm5 = abs(device("xm5", PFET, "id")), device("xm5", PFET, "gm")
    gm4 = p["ratio_out"] * 2 * math.sqrt(p["k_mirror"] * abs(i3))

    def amplifier_terms(drive, vin_move, gate_move):
        values = amp_ac[drive]
        mirror_current = gm4 * (vin_move - values["v(xamp.mirror)"])
        relative = {"inp": p["lambda_inp"] * gate_move,
                    "inn": p["lambda_inn"] * values["v(xamp.mirror)"],
                    "int": values["v(xamp.integ)"] / p["s_int"] + p["lambda_int"] * gate_move}
        common = sum(p[f"i_{key}"] / p["i_tail"] * move for key, move in relative.items())
        return mirror_current + p["i_inn"] * (relative["inn"] - common)

    from_vin = amp_ac["vin"]["i(vgate)"] - amplifier_terms("vin", 1.0, 0.0)
    from_gate = -amp_ac["gate"]["i(vgate)"] + amplifier_terms("gate", 0.0, 1.0)
    p["g_gate_vin"] = device("xm4", PFET, "gds") + device("xm5", PFET, "gds")
    diode = from_vin.real - p["g_gate_vin"]
    if diode <= 0:
        raise ModelError("gate node shows no diode conductance")
    p["vth_diode"], p["k_diode"] = square_law(i5, diode, op["vin"] - op["gate"])
    p["g_gate_gnd"] = max(from_gate.real - from_vin.real, 0.0)
    p["c_amp_vin"] = from_vin.imag / OMEGA
    p["c_amp_gnd"] = from_gate.imag / OMEGA - p["c_amp_vin"]

    # Offset integrator
    p["gm_integ"] = device("xmi2", NFET, "gm")
    p["i_integ"] = device("xmi0", NFET, "id")
    p["g_integ_out"] = device("xmi2", NFET, "gds") + abs(device("xmi4", "msky130_fd_pr__pfet_01v8_lvt", "gds"))
    integ_inn = amp_ac["inn"]["v(xamp.integ)"]
    integ_vin = amp_ac["vin"]["v(xamp.integ)"]
    admittance = -p["gm_integ"] / integ_inn
    c_total = admittance.imag / OMEGA
    if c_total <= 0:
        raise ModelError("integrator node shows no capacitance")
    p["c_integ_vin"] = min(max((integ_vin * admittance).imag / OMEGA, 0.0), c_total)
    p["g_integ_vin"] = (integ_vin * admittance).real
    p["c_integ_gnd"] = c_total - p["c_integ_vin"]
    gm_fast = take_real(values["amp_fast"], f"@m.xamp.xmf2.{NFET}[gm]")
    gm_slow = take_real(values["amp_fast"], f"@m.xamp.xmi2.{NFET}[gm]")
    p["fast_gain"] = gm_fast / max(gm_slow, 1e-12)

    # Pass device, conductances from the block at low frequency
    gate_low = pass_ac[f"gate {LOW_FREQUENCY:g}"]
    vout_low = pass_ac[f"vout {LOW_FREQUENCY:g}"]
    ip = abs(take_real(passdev, f"@m.xpass.xmp.{PFET}[id]"))
    p["i_pass_op"] = ip
    gmp = -gate_low["i(vvout)"].real
    gdsp = vout_low["i(vvin)"].real
    p["vth_pass"], p["k_pass"], p["lambda_pass"] = pass_terms(ip, gmp, gdsp, op["vin"] - op["gate"])
    p["vsd_pass"] = op["vin"] - op["vout"]
    bleed = -vout_low["i(vvout)"].real - gdsp
    if bleed <= 0:
        raise ModelError("no bleed conductance seen at vout")
    p["r_bleed"] = 1 / bleed
    p["i_search"], p["i_last"] = sink_currents(
        take_real(passdev, "i(vvout)"), take_real(values["pass_sink"]["last"], "i(vvout)"),
        take_real(values["pass_sink"]["search"], "i(vvout)"))

    # Capacitance matrix: charge into each port for a move of each port
    for row in ("vin", "gate", "vout"):
        for col in ("vin", "gate", "vout"):
            current = -pass_ac[f"{col} {ONE_MEG:g}"][f"i(v{row})"]
            p[f"c_{row}_{col}"] = current.imag / OMEGA
    if p["c_vout_vout"] <= 0:
        raise ModelError("output shows no capacitance")

    noise_terms(p, values["noise"])

    for name, value in p.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number ({value})")
    return p


# ------------------------------------------------------------------------------
# Runs and files
# ------------------------------------------------------------------------------

def measure(out_dir, settings, load=LOAD_CURRENT):
    """Every block run at the corner and load; the raw values for derive_from."""
    values = {"settings": settings}

    core = run_deck(out_dir, "params_core", core_deck(settings, load))
    op = {name: take_real(core, f"v({node})") for name, node in CORE_NODES.items()}
    code = read_code(os.path.join(out_dir, "params_core.log"))
    values["op"] = op
    values["code"] = code

    run_deck(out_dir, "params_amplifier", amplifier_deck(settings, op))
    drives = drives_from_log(os.path.join(out_dir, "params_amplifier.log"), "drive")
    values["amp"] = block(drives, "op")
    values["amp_fast"] = block(drives, "fast")
    values["amp_ac"] = {port: block(drives, port)
                        for port in ("vin", "inp", "inn", "gate", "ntail", "sense")}
    values["amp_ac_low"] = block(drives, "ntail_low")
    values["amp_tail"] = block(drives, "ntail_step")
    values["amp_sense"] = block(drives, "sense_step")
    values["amp_sense_low"] = block(drives, "sense_low")

    run_deck(out_dir, "params_pass", pass_deck(settings, op))
    drives = drives_from_log(os.path.join(out_dir, "params_pass.log"), "drive")
    values["pass"] = block(drives, "op")
    values["pass_sink"] = {name: block(drives, name) for name in ("last", "search")}
    values["pass_ac"] = {}
    for port in ("vin", "gate", "vout"):
        for frequency in (LOW_FREQUENCY, ONE_MEG):
            key = f"{port} {frequency:g}"
            values["pass_ac"][key] = block(drives, key)

    netlist = offset_netlist(out_dir, settings["netlist"])
    run_deck(out_dir, "params_reference", reference_deck(settings, netlist, op, code))
    points = points_from_log(os.path.join(out_dir, "params_reference.log"))
    values["ref"] = {name: block(points, name) for name in
                     ("ripple", "ripple_low", "low", "mid", "code_cal", "temp_low", "temp_high", "nominal",
                      "dvth_m1", "dvth_zero")}
    run_deck(out_dir, "params_filter", filter_deck(settings, op, code))
    points = points_from_log(os.path.join(out_dir, "params_filter.log"))
    values["filter"] = {name: block(points, name) for name in ("filter_done_high", "filter_done_low")}

    run_deck(out_dir, "params_reference_noise", reference_noise_deck(settings, op, code))
    run_deck(out_dir, "params_amplifier_noise", amplifier_noise_deck(settings, op, code))
    values["noise"] = {
        "vref": read_spectrum(os.path.join(out_dir, "noise_vref.txt"), "onoise_spectrum"),
        "vflt": read_spectrum(os.path.join(out_dir, "noise_vflt.txt"), "onoise_spectrum"),
        "amp": read_spectrum(os.path.join(out_dir, "noise_amp.txt"), "inoise_spectrum"),
    }

    zero = run_deck(out_dir, "params_pair_zero", pair_deck(settings, netlist, code, 0))
    offset = run_deck(out_dir, "params_pair_offset", pair_deck(settings, netlist, code, DVTH_STEP))
    values["pair"] = {"zero": zero, "offset": offset}
    return values


def read_code(log):
    with open(log) as handle:
        text = handle.read()
    found = re.findall(r"calibrated_code = (\d+)", text)
    if not found:
        raise ModelError(f"{log}: no calibrated code printed")
    code = int(found[-1])
    if not 0 <= code <= 63:
        raise ModelError(f"calibrated code {code} out of range")
    return code


def write_parameters(out_dir, parameters, code, settings):
    lines = ["* model_params.spice: generated by model/model_params.py from block runs at",
             f"* {os.environ.get('SIGNOFF_CORNER', 'this corner')}; do not edit.",
             f"* calibrated code of the transistor core: {code}",
             ".param dvth_pair = 0",
             ".param dvth_m1   = 0"]
    for name, value in parameters.items():
        lines.append(f".param m_{name:<13} = {value:.10g}")
    with open(os.path.join(out_dir, "model_params.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(out_dir, "model_params.json"), "w") as handle:
        json.dump({"generated_by": "model/model_params.py", "corner": os.environ.get("SIGNOFF_CORNER"),
                   "temperature": settings["temp"], "vdd": settings["vdd"], "calibrated_code": code,
                   "parameters": parameters}, handle, indent=2)


def derive(out_dir, load=LOAD_CURRENT):
    """Run the block decks at this corner and load, write and return the
    parameters."""
    settings = environment()
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    values = measure(out_dir, settings, load)
    parameters = derive_from(values)
    write_parameters(out_dir, parameters, values["code"], settings)
    return {"code": values["code"], "parameters": parameters}


def main(argv):
    parser = argparse.ArgumentParser(description="derive the regulator model's parameters")
    parser.add_argument("--out", required=True, help="folder for the runs and the parameter files")
    args = parser.parse_args(argv)
    result = derive(args.out)
    print(f"model_params_code = {result['code']}")
    print(f"model_params_count = {len(result['parameters'])}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
