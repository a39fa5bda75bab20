#!/usr/bin/env python3
import argparse
import ctypes
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "/usr/local/lib/libngspice.so"
EDGES = ROOT / "benches" / "clock_edges.inc"
TOPS = ["sec_lq2.spice", "sec_hq.spice", "sec_lq1.spice", "sec_bl.spice", "livbessel.spice"]

# PROCEDURE
BITS = 5
TRIM_TEMP = 27
TRIM_VDD = 1.8
CHECK_TEMPS = (27, -20, 85)           # the first must be the trim temperature
CHECK_SUPPLIES = (1.8, 1.62, 1.98)    # the first is also the start-up supply
STRETCH_VDD = 1.8                     # supply of the temperature-only figure

# TIMING
CLOCK_PERIOD = 25e-6
CLOCK_RISE = 18.75e-6                 # first rising edge, clk starts low, as in the benches
EDGE = 10e-9
EN_RISE = 20e-6
SETTLE_ENABLE = 5e-3                  # resets release 150 us after en, then 0.1% in 4.75 ms
SETTLE_CODE = 2.1e-3                  # 1% of a code change through the bilinear pole
SETTLE_SUPPLY = 3e-3
READ_PERIODS = 8
READ_LEAD = 0.25e-6                   # read this long before clk rises, at the end of ph2
PRINT_STEP = 2.5e-6                   # the largest useful step, it sets the maximum step
MARGIN = 1e-6                         # past the last read before stopping


class TrimError(RuntimeError):
    pass


# SEARCH

def binary_search(measure, bits=BITS):
    """Successive approximation from the MSB, then the better of the final code and its
    neighbour across zero. Returns the chosen code and every measured code's offset."""
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = measure(code)
        return readings[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if read(trial) < 0:
            code = trial

    offset = read(code)
    neighbour = code + 1 if offset < 0 else code - 1
    if 0 <= neighbour < (1 << bits) and abs(read(neighbour)) < abs(offset):
        code = neighbour
    return code, dict(readings)


# MEASUREMENT VALIDATION

def parse_value(lines, name, label):
    """Value printed as `name = number`. A failure or error mentioning name, a value that does
    not parse or is not finite, or no value at all raises TrimError naming label."""
    name = name.lower()
    value = None
    for line in lines:
        text = re.sub(r"^(stdout|stderr) ", "", line.strip()).strip()
        lower = text.lower()
        if name not in re.split(r"[\s=:,]+", lower):
            continue
        if any(word in lower for word in ("failed", "error", "no such vector", "not available")):
            raise TrimError(f"{label}: measurement {name} failed: {text}")
        head, sep, tail = text.partition("=")
        if not sep or head.strip().lower() != name:
            continue
        fields = tail.split()
        try:
            number = float(fields[0])
        except (IndexError, ValueError):
            raise TrimError(f"{label}: measurement {name} does not parse: {text}") from None
        if not math.isfinite(number):
            raise TrimError(f"{label}: measurement {name} is not finite: {text}")
        value = number
    if value is None:
        raise TrimError(f"{label}: measurement {name} is missing")
    return value


def read_times(start):
    """The READ_PERIODS instants just before clk rises, from the first edge after start."""
    first = math.ceil((start + READ_LEAD - CLOCK_RISE) / CLOCK_PERIOD)
    first = max(first, 0)
    return [CLOCK_RISE + (first + k) * CLOCK_PERIOD - READ_LEAD for k in range(READ_PERIODS)]


# NGSPICE SESSION

class Ngspice:
    """One libngspice session. Every line that ngspice prints goes to the log."""

    _print_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _status_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _exit_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                  ctypes.c_int, ctypes.c_void_p)
    _running_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def __init__(self, log_path, library=LIBRARY):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (
            self._print_type(self._on_print),
            self._status_type(lambda text, ident, user: 0),
            self._exit_type(self._on_exit),
            self._running_type(lambda running, ident, user: 0),
        )
        printer, status, leave, running = self._callbacks
        self.library.ngSpice_Init(printer, status, leave, None, None, running, None)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        self.lines = []
        self.log.write(f"> {text}\n")
        result = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if result != 0 or self.exited is not None:
            raise TrimError(f"ngspice refused `{text}`")
        return list(self.lines)

    def checked(self, text):
        """Run a command that must print no error."""
        lines = self.command(text)
        for line in lines:
            body = line[7:] if line.startswith(("stdout ", "stderr ")) else line
            lower = body.strip().lower()
            if lower.startswith("error") or "simulation aborted" in lower or "timestep too small" in lower:
                raise TrimError(f"ngspice failed at `{text}`: {body.strip()}")
        return lines

    def close(self):
        self.log.close()


# BENCH

def bench_deck(header, netlist, tops):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {top}" for top in tops]
    period = CLOCK_PERIOD
    high = period / 2 - EDGE
    lines = ["livbessel trim procedure", *includes, "",
             "* SUPPLY", "* The procedure sets the supply through vsup and ignores the corner's vdd.",
             f"Vsup vsup 0 dc {TRIM_VDD}",
             "Rsup vsup vdd 1",
             "Csup vdd 0 10u",
             "",
             "* REFERENCE AND INPUT",
             "Bcm cmsrc 0 v = v(vdd) / 2",
             "Rcm cmsrc vcm 1k",
             "Ccm vcm 0 100n",
             "Rin cmsrc in 10k",
             "",
             "* CLOCK AND ENABLE",
             f"Vclkunit clkunit 0 pulse(0 1 {CLOCK_RISE} {EDGE} {EDGE} {high} {period})",
             "Bclk clkin 0 v = v(vdd) * v(clkunit)",
             f".include {EDGES}",
             "Rclk clkin2 clk 1k",
             f"Venunit enunit 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + EDGE} 1)",
             "Ben endrv 0 v = v(vdd) * v(enunit)",
             "Ren endrv en 1k",
             "",
             "* TRIM PINS",
             "* Each bit is a 0/1 level that the procedure alters. The 1k and 4.5p shape the edge",
             "* to about 10 ns before it is scaled to the supply."]
    for bit in range(BITS):
        lines += [f"Vt{bit} t{bit}unit 0 dc 0",
                  f"Rt{bit}e t{bit}unit t{bit}edge 1k",
                  f"Ct{bit}e t{bit}edge 0 4.5p",
                  f"Bt{bit} t{bit}drv 0 v = v(vdd) * v(t{bit}edge)",
                  f"Rt{bit} t{bit}drv trim{bit} 1k"]
    lines += ["",
              "* OUTPUT LOAD",
              "Cout out 0 2p",
              "",
              "Xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel",
              ".option klu method=gear",
              ".end"]
    return "\n".join(lines) + "\n"


class FilterBench:
    """The whole filter in one ngspice session for one mismatch draw. The trim code and the
    supply change at stop points inside a transient, so every code sees the same draw."""

    def __init__(self, session, deck_path, stop_time):
        self.spice = session
        self.deck_path = deck_path
        self.stop_time = stop_time
        self.code = None
        self.vdd = None
        self.time = 0.0
        self.ready = 0.0
        self.running = False

    def load(self):
        self.spice.checked("set num_threads=1")
        self.spice.checked("set ngbehavior=hsa")
        self.spice.checked("set ng_nomodcheck")
        self.spice.checked("set norefvalue")
        self.spice.checked(f"source {self.deck_path}")

    def start(self, temp, vdd, code):
        """A fresh transient at temp, starting at vdd with code, up to the end of the enable settle."""
        if self.running:
            self.spice.checked("reset")
        self.spice.checked(f"option temp={temp}")
        self._apply_code(code)
        self.spice.checked(f"alter vsup dc = {vdd}")
        self.vdd = vdd
        self.time = 0.0
        self.ready = EN_RISE + SETTLE_ENABLE
        self.running = False

    def _apply_code(self, code):
        for bit in range(BITS):
            self.spice.checked(f"alter vt{bit} dc = {(code >> bit) & 1}")
        self.code = code

    def set_code(self, code):
        if code != self.code:
            self._apply_code(code)
            self.ready = max(self.ready, self.time + SETTLE_CODE)

    def set_supply(self, vdd):
        if vdd != self.vdd:
            self.spice.checked(f"alter vsup dc = {vdd}")
            self.vdd = vdd
            self.ready = max(self.ready, self.time + SETTLE_SUPPLY)

    def advance(self, until):
        # `delete all` also drops the save list, so it is given again with each breakpoint.
        self.spice.checked("delete all")
        self.spice.checked("save out vcm")
        self.spice.checked(f"stop when time > {until}")
        if self.running:
            self.spice.checked("resume")
        else:
            self.spice.checked(f"tran {PRINT_STEP} {self.stop_time}")
            self.running = True
        self.time = until

    def read(self, name, label):
        """Settled offset (out minus vcm) in volts, averaged over READ_PERIODS reads at the end of ph2."""
        times = read_times(max(self.ready, self.time))
        self.advance(times[-1] + MARGIN)
        total = 0.0
        for index, instant in enumerate(times):
            out_name = f"{name}_out{index}"
            cm_name = f"{name}_cm{index}"
            lines = self.spice.command(f"meas tran {out_name} find v(out) at={instant:.9g}")
            lines += self.spice.command(f"meas tran {cm_name} find v(vcm) at={instant:.9g}")
            lines += self.spice.command(f"print {out_name} {cm_name}")
            total += parse_value(lines, out_name, label) - parse_value(lines, cm_name, label)
        return total / READ_PERIODS


def stop_time():
    """A transient end beyond any schedule the procedure can ask for."""
    reads = (READ_PERIODS + 2) * CLOCK_PERIOD
    search = EN_RISE + SETTLE_ENABLE + (BITS + 2) * (SETTLE_CODE + reads)
    check = (len(CHECK_SUPPLIES) - 1) * (SETTLE_SUPPLY + reads)
    return search + check + 1e-3


def trim(bench, report=print):
    bench.start(TRIM_TEMP, TRIM_VDD, 1 << (BITS - 1))

    def measure(code):
        bench.set_code(code)
        offset = bench.read(f"off_c{code}", f"code {code}")
        report(f"off_c{code}_mv = {offset * 1e3:.4f}")
        return offset

    code, readings = binary_search(measure)
    results = {}
    for temp in CHECK_TEMPS:
        if temp != TRIM_TEMP or results:
            bench.start(temp, CHECK_SUPPLIES[0], code)
        else:
            bench.set_code(code)
            bench.set_supply(CHECK_SUPPLIES[0])
        for vdd in CHECK_SUPPLIES:
            bench.set_supply(vdd)
            tag = f"t{temp}_v{round(vdd * 100)}".replace("-", "m")
            offset = bench.read(f"res_{tag}", f"code {code} at {temp} C and {vdd} V")
            report(f"res_{tag}_mv = {offset * 1e3:.4f}")
            results[(temp, vdd)] = offset
    return code, readings, results


def summary(code, readings, results):
    pretrim = readings[1 << (BITS - 1)]
    offset = max(abs(value) for value in results.values())
    over_temp = max(abs(value) for (temp, vdd), value in results.items() if vdd == STRETCH_VDD)
    return {"code": code,
            "pretrim_mv": pretrim * 1e3,
            "offset_mv": offset * 1e3,
            "offset_temp_mv": over_temp * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Production trim of livbessel at 27 C and 1.8 V.")
    parser.add_argument("--top", nargs="*", default=[str(ROOT / "cells" / name) for name in TOPS],
                        help="netlists above the leaf cells, ending with the livbessel subcircuit")
    args = parser.parse_args(argv)

    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    tops = [Path(top).resolve() for top in args.top]
    for path in (header, netlist, *tops):
        if not path.is_file():
            print(f"trim: {path} does not exist", file=sys.stderr)
            return 2

    workdir.mkdir(parents=True, exist_ok=True)
    os.chdir(workdir)
    deck_path = workdir / "trim.sp"
    deck_path.write_text(bench_deck(header, netlist, tops))

    session = Ngspice(workdir / "trim.log")
    try:
        bench = FilterBench(session, deck_path, stop_time())
        bench.load()
        code, readings, results = trim(bench)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    for name, value in summary(code, readings, results).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
