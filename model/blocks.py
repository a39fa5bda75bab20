"""Block simulations that give the model its parameters at one corner.

Each OTA of the cascade is simulated alone, with its own bias, under the load that its
section puts on it in each phase (from the model's own capacitors). A servo through 1 GH
holds its output at its offset, and the inverting input is driven through 1 F, so AC sees
the open-loop gain. The output OTA carries the trim DAC, at the step's code and at both ends.
"""

import math
import pathlib
import re
import resource
import subprocess

import numpy as np

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TRIM_CODES = (0, 16, 31)
LOW_FREQUENCY = 0.01       # Hz, DC gain read here
CIN_FREQUENCY = 1e4        # Hz, input capacitance read here
TIME_LIMIT = 600


class BlockError(Exception):
    pass


# RESULTS

def read_results(log, names):
    """Values of 'result NAME = VALUE' lines; each name exactly once, finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^result {re.escape(name)} = (\S+)\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise BlockError(f"{name}: {len(found)} result lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{name}: unparsable value {found[0]!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name}: value is {found[0]}")
        values[name] = value
    return values


def run_deck(workdir, name, text):
    workdir = pathlib.Path(workdir)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                             text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {TIME_LIMIT} s") from None
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BlockError(f"{name}: ngspice failed, see {workdir / (name + '.log')}")
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.I):
            raise BlockError(f"{name}: {line.strip()}")
    return log


def cpu_minutes():
    """CPU of this process and of the ngspice runs that it waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage) / 60


def includes(header, netlists):
    return [f".include {header}"] + [f".include {path}" for path in netlists]


# CAPACITOR UNIT

def unit_deck(header, netlists):
    lines = ["* capacitor unit and its mismatch coefficient"] + includes(header, netlists)
    lines += ["xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
              "vunit top 0 dc 0 ac 1",
              "vmm mm 0 {sw_mm_cmim}",
              "vdw dw 0 {sw_cap_mim_dw}",
              ".control",
              "op",
              "let mm = v(mm)",
              "let dw = v(dw)",
              'echo "result mismatch = $&mm"',
              'echo "result edge = $&dw"',
              "ac lin 1 1meg 1meg",
              "let unit = mag(i(vunit))/(2*pi*1e6)",
              'echo "result unit = $&unit"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_unit(header, netlists, workdir):
    """Unit capacitance (F) and the relative sigma of one unit from the kit's coefficient."""
    log = run_deck(workdir, "unit", unit_deck(header, netlists))
    values = read_results(log, ["unit", "mismatch", "edge"])
    side = 5.0 + values["edge"] * 1e6
    if values["unit"] <= 0 or values["mismatch"] <= 0 or side <= 0:
        raise BlockError(f"unit capacitor figures out of range: {values}")
    return values["unit"], values["mismatch"] / side, values["mismatch"]


# OTAS

def case_lines(tag, load, code=None):
    p = f"_{tag}"
    lines = [f"* {tag}",
             f"xbias{p} vdd nt{p} pb{p} pc{p} nc{p} vdd 0 bias",
             f"cload{p} out{p} 0 {load:.6g}",
             f"bsrv{p} srv{p} 0 v = v(out{p})",
             f"lsrv{p} srv{p} neg{p} 1g",
             f"cinj{p} neg{p} src{p} 1",
             f"vinj{p} src{p} 0 dc 0 ac 1"]
    if code is None:
        lines.append(f"xota{p} vcm neg{p} out{p} fa{p} fb{p} nt{p} pb{p} pc{p} nc{p} vdd 0 ota")
    else:
        lines.append(f"xota{p} vcm neg{p} out{p} fa{p} fb{p} dref{p} nt{p} pb{p} pc{p} nc{p} vdd 0 ota_trim")
        bits = []
        for bit in range(5):
            lines.append(f"vt{bit}{p} t{bit}{p} 0 {{{(code >> bit) & 1}*vdd}}")
            bits.append(f"t{bit}{p}")
        lines.append(f"xdac{p} {' '.join(bits)} dref{p} fa{p} fb{p} nc{p} vdd vdd 0 trimdac")
    return lines


def ota_cases(loads, trimmed):
    """(tag, load, code) for every OTA and phase; trimmed is the OTA index with the DAC."""
    cases = []
    for k, by_phase in enumerate(loads):
        for phase, load in by_phase.items():
            code = 16 if k == trimmed else None
            cases.append((f"k{k}p{phase}", load, code))
    for code in TRIM_CODES:
        cases.append((f"trim{code}", loads[trimmed][2], code))
    return cases


def ota_deck(header, netlists, cases):
    lines = ["* OTA gain, bandwidth, input capacitance and offset under section loads"]
    lines += includes(header, netlists)
    lines += ["vsup vdd 0 {vdd}", "vcm vcm 0 {vdd/2}"]
    for tag, load, code in cases:
        lines += case_lines(tag, load, code)
    lines += [".control", "op"]
    for tag, _, _ in cases:
        lines += [f"let os_{tag} = v(out_{tag}) - v(vcm)", f'echo "result offset_{tag} = $&os_{tag}"']
    lines.append(f"ac dec 20 {LOW_FREQUENCY} 100meg")
    for tag, _, _ in cases:
        lines += [f"let g_{tag} = db(v(out_{tag})/v(neg_{tag}))",
                  f"let c_{tag} = mag(i(vinj_{tag}))/(2*pi*frequency*mag(v(neg_{tag})))",
                  f"meas ac gain_{tag} find g_{tag} at={LOW_FREQUENCY}",
                  f"meas ac unity_{tag} when g_{tag}=0 fall=1",
                  f"meas ac cin_{tag} find c_{tag} at={CIN_FREQUENCY}",
                  f'echo "result gain_{tag} = $&gain_{tag}"',
                  f'echo "result unity_{tag} = $&unity_{tag}"',
                  f'echo "result cin_{tag} = $&cin_{tag}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def amplifiers(header, netlists, workdir, loads, trimmed):
    """Gain (V/V) and unity-gain frequency (Hz) by OTA and phase, input capacitance and
    offset by OTA, and the trimmed OTA's offset at each trim code."""
    cases = ota_cases(loads, trimmed)
    log = run_deck(workdir, "ota", ota_deck(header, netlists, cases))
    names = []
    for tag, _, _ in cases:
        names += [f"offset_{tag}", f"gain_{tag}", f"unity_{tag}", f"cin_{tag}"]
    values = read_results(log, names)
    gains, unity, cin, offsets = [], [], [], []
    for k, by_phase in enumerate(loads):
        gains.append({p: 10 ** (values[f"gain_k{k}p{p}"] / 20) for p in by_phase})
        unity.append({p: values[f"unity_k{k}p{p}"] for p in by_phase})
        cin.append(values[f"cin_k{k}p2"])
        offsets.append(values[f"offset_k{k}p2"])
    trim = {code: values[f"offset_trim{code}"] for code in TRIM_CODES}
    for k in range(len(loads)):
        for p in (1, 2):
            if gains[k][p] < 10 or unity[k][p] <= 0:
                raise BlockError(f"OTA {k}, phase {p}: gain {gains[k][p]:g}, "
                                 f"unity-gain frequency {unity[k][p]:g} Hz")
        if not 0 < cin[k] < 1e-10:
            raise BlockError(f"OTA {k}: input capacitance {cin[k]:g} F")
    return gains, unity, cin, offsets, trim


# NOISE

def noise_deck(header, netlists, load):
    lines = ["* OTA input noise"] + includes(header, netlists)
    lines += ["vsup vdd 0 {vdd}", "vcm vcm 0 {vdd/2}"]
    lines += case_lines("n", load)
    lines += [".control",
              "noise v(out_n) vinj_n dec 10 0.05 1meg",
              "setplot noise1",
              "wrdata noise.dat inoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Density:
    """One OTA's input noise density (V^2/Hz), interpolated in log-log, with its floor."""

    def __init__(self, freqs, volts):
        if len(freqs) < 10 or np.any(~np.isfinite(volts)) or np.any(volts <= 0):
            raise BlockError("noise spectrum is short, not finite or not positive")
        self.freqs = np.asarray(freqs)
        self.power = np.asarray(volts) ** 2
        wide = (self.freqs >= 1e4) & (self.freqs <= 1e6)
        if not wide.any():
            raise BlockError("noise spectrum does not reach 10 kHz")
        self.white = float(self.power[wide].min())

    def __call__(self, f):
        return np.exp(np.interp(np.log(f), np.log(self.freqs), np.log(self.power)))


def noise(header, netlists, workdir, load):
    run_deck(workdir, "noise", noise_deck(header, netlists, load))
    path = pathlib.Path(workdir) / "noise.dat"
    if not path.exists():
        raise BlockError("noise: no noise.dat")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(w) for w in words[:2]])
        except ValueError:
            raise BlockError(f"noise.dat:{number}: unparsable line") from None
    table = np.array(rows)
    return Density(table[:, 0], table[:, 1])
