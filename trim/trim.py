#!/usr/bin/env python3
import argparse
import ctypes
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "/usr/local/lib/libngspice.so"
TOPS = ["cells/sec_lq2.spice", "cells/sec_hq.spice", "cells/sec_lq1.spice", "cells/sec_bl.spice",
        "cells/livbessel_cosim.spice", "rtl/livbessel_seq_cosim.spice"]
TOP_SUBCKT = "livbessel_cosim"

# PROCEDURE
BITS = 5
TRIM_TEMP = 27
TRIM_VDD = 1.8
CHECK_TEMPS = (27, -20, 85)           # the first must be the trim temperature
CHECK_SUPPLIES = (1.8, 1.62, 1.98)    # the first must be the trim supply
STRETCH_VDD = 1.8                     # supply of the temperature-only figure

# TIMING
CLOCK_PERIOD = 25e-6
CLOCK_RISE = 18.75e-6                 # first rising edge, clk starts low, as in the benches
EDGE = 10e-9
SETTLE_ENABLE = 4e-3                  # from the start of the search transient: the resets release at 144 us, and
                                      # at 4 ms six curves lay within 0.063 mV of their settled level (design notes)
# A check transient is read 0.5 ms sooner. Against reads at 4 ms, the reads at 3.5 ms moved by
# up to 0.085 mV at 1.8 V and 0.10 mV at the other supplies, below a tenth of the margins
# (design notes, Trim procedure).
SETTLE_CHECK = 3.5e-3                 # from the start of a check transient
BILINEAR_TAU = 0.457e-3               # the bilinear section's pole, 348 Hz
STEP_BOUND = 1.3e-3                   # above the largest code step
RESOLUTION = 0.05e-3                  # what is left of a code change at a search read
CHECK_RESOLUTION = 0.01e-3            # and at the check read of the chosen code
SETTLE_CODE_LEAST = 0.5e-3            # also the early read of a trial code
# A trial code read early decides its sign only beyond twice the bound on what the code
# changes can still add, plus the resolution. A full read lies within RESOLUTION of the
# settled level, so one bound and one RESOLUTION would already give the full read's sign. The
# factor 2 leaves room for a settle tail up to twice the bound (the last change's pole 2.7
# times slower than BILINEAR_TAU at its 0.5 ms read) and for the enable settle's 0.063 mV.
SIGN_MARGIN = 2.0
READ_PERIODS = 4                      # the reads move less than 2 uV from one period to the next
READ_LEAD = 0.25e-6                   # read this long before clk rises, at the end of ph2
PRINT_STEP = 2.5e-6                   # the largest useful step, it sets the maximum step
# en is high from the start of every transient, so the operating point holds the bias
# running and no bias start-up falls inside a transient; the wake and startup benches start
# it from en low. With en rising inside the transient, 17 of 156 check transients at 85 C
# stopped with a timestep too small while the bias started, even with Gear; with en high
# from the start none of 216 stopped with the trapezoidal rule, which is 1.4 times cheaper
# and reads within 0.04 mV of Gear (design notes, Trim procedure). xtrtol keeps the
# co-simulated sequencer free of Icarus time reversals. The 1 Tohm shunt on every node
# (1 pA at 1 V) keeps DAC mismatch draws from stopping at the operating point.
SPICE_OPTIONS = "klu method=trap xtrtol=12 rshunt=1e12"
MARGIN = 1e-6                         # past the last read before stopping


class TrimError(RuntimeError):
    pass


# SEARCH

def binary_search(measure, bits=BITS, early=None):
    """Successive approximation from the MSB, then the better of the final code and its
    neighbour across zero. A trial above the LSB goes first to early(code), which returns a
    reading whose sign is certain or None, and to measure(code) only on None. The final code
    and its neighbour always get measure. Returns the chosen code and every measured code's
    offset."""
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = measure(code)
        return readings[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        # The LSB trial is the final code or its neighbour, so it is read in full.
        value = early(trial) if early is not None and bit > 0 and trial not in readings else None
        if value is None:
            value = read(trial)
        if value < 0:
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


def sign_is_certain(offset, left):
    """True when a read taken while the code changes may still add up to `left` has the sign
    of the settled offset, and so of a full read."""
    return abs(offset) > SIGN_MARGIN * (left + RESOLUTION)


def code_settle(change, resolution=RESOLUTION):
    """Time for a change of `change` codes to settle to `resolution` through the bilinear pole.
    The trim current enters the output section alone, so no other pole is involved."""
    if change == 0:
        return 0.0
    return max(SETTLE_CODE_LEAST, BILINEAR_TAU * math.log(abs(change) * STEP_BOUND / resolution))


# NGSPICE SESSION

class Ngspice:
    """One libngspice session. Every line that ngspice prints goes to the log."""

    _print_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _status_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _exit_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                  ctypes.c_int, ctypes.c_void_p)
    _running_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def __init__(self, log_path, library=LIBRARY):
        self.log = open(log_path, "a")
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
        return check_lines(text, self.command(text))

    def close(self):
        self.log.close()


def check_lines(text, lines):
    """The lines of a command that must print no error."""
    bodies = [(line[7:] if line.startswith(("stdout ", "stderr ")) else line).strip() for line in lines]
    for index, body in enumerate(bodies):
        lower = body.lower()
        if lower.startswith("error") or "simulation aborted" in lower or "timestep too small" in lower:
            raise TrimError(f"ngspice failed at `{text}`: {body}")
        # ngspice reports the first stop of a transient with the iteration-limit message and
        # then "tran simulation interrupted"; anywhere else the message is a failure.
        if "too many iterations" in lower:
            following = bodies[index + 1].lower() if index + 1 < len(bodies) else ""
            if following != "tran simulation interrupted":
                raise TrimError(f"ngspice failed at `{text}`: {body}")
    return lines


class SessionProcess:
    """A libngspice session in a child process, one for each transient.
    Icarus runs a compiled image once a process ("This VVP simulation has already run and
    can not be reused"), so a second transient in the same session would lose the sequencer.
    The Icarus shim writes its errors straight to stderr, past ngspice, so the child's stderr
    goes to a file that is checked after every command."""

    def __init__(self, log_path):
        self.errors_path = Path(log_path).with_suffix(".stderr")
        self.errors = open(self.errors_path, "a")
        self.seen = self.errors_path.stat().st_size
        self.child = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--serve", str(log_path)],
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.errors,
                                      text=True, bufsize=1)

    def command(self, text):
        if "\n" in text:
            raise TrimError(f"one line a command: {text!r}")
        self.child.stdin.write(text + "\n")
        self.child.stdin.flush()
        lines = []
        while True:
            reply = self.child.stdout.readline()
            if not reply:
                raise TrimError(f"ngspice session ended at `{text}`: {self._new_errors()}")
            reply = reply.rstrip("\n")
            if reply.startswith("\0"):
                break
            lines.append(reply)
        if reply != "\0ok":
            raise TrimError(f"ngspice refused `{text}`")
        return lines + [f"stderr {line}" for line in self._new_errors().splitlines()]

    def _new_errors(self):
        with open(self.errors_path, "rb") as handle:
            handle.seek(self.seen)
            text = handle.read()
        self.seen += len(text)
        return text.decode(errors="replace")

    def checked(self, text):
        return check_lines(text, self.command(text))

    def close(self):
        if self.child.poll() is None:
            self.child.stdin.close()
            self.child.wait(timeout=60)
        self.errors.close()


def serve(log_path):
    """Child side of SessionProcess: one command a line in, its printed lines and a status out.
    Replies go to a copy of stdout, and stdout itself to stderr, so that nothing the simulators
    write on their own can break a reply."""
    replies = os.fdopen(os.dup(1), "w")
    os.dup2(2, 1)
    session = Ngspice(log_path)
    for text in sys.stdin:
        try:
            lines = session.command(text.rstrip("\n"))
            status = "ok"
        except TrimError:
            lines, status = session.lines, "refused"
        for line in lines:
            replies.write(line.replace("\0", " ") + "\n")
        replies.write(f"\0{status}\n")
        replies.flush()
    session.close()
    return 0


# BENCH

def bench_deck(header, netlist, tops, subckt=TOP_SUBCKT, input_offset=0.0):
    """The procedure's deck. The upper netlists are copied in, with $ROOT resolved for d_cosim."""
    lines = ["livbessel trim procedure", f".include {header}", f".include {netlist}"]
    drawn = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    for top in tops:
        text = Path(top).read_text()
        # A drawn section arrives extracted in the signoff netlist, so its schematic is left out.
        if set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)) & drawn:
            continue
        lines.append(text.replace("$ROOT", str(ROOT)))
    period = CLOCK_PERIOD
    high = period / 2 - EDGE
    lines += ["",
              "* SUPPLY", "* The procedure sets the supply through vsup and ignores the corner's vdd.",
              f"Vsup vsup 0 dc {TRIM_VDD}",
              "Rsup vsup vdd 1",
              "Csup vdd 0 10u",
              "",
              "* REFERENCE AND INPUT",
              "Bcm cmsrc 0 v = v(vdd) / 2",
              "Rcm cmsrc vcm 1k",
              "Ccm vcm 0 100n",
              f"Bin insrc 0 v = v(vdd) / 2 + {input_offset:g}",
              "Rin insrc in 10k",
              "",
              "* CLOCK AND ENABLE",
              f"Vclkunit clkunit 0 pulse(0 1 {CLOCK_RISE} {EDGE} {EDGE} {high} {period})",
              "Bclk clkin 0 v = v(vdd) * v(clkunit)",
              "Rclk clkin clk 1k",
              "* en is high from the start. The sequencer starts unknown, which reads low, so",
              "* the integrators are held in reset until it has clocked en through, six clocks on.",
              "Ben endrv 0 v = v(vdd)",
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
              f"Xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 {subckt}",
              f".option {SPICE_OPTIONS}",
              ".end"]
    return "\n".join(lines) + "\n"


class FilterBench:
    """The whole filter for one mismatch draw. The trim code changes at stop points inside a
    transient. Every transient runs in a session of its own from open_session, and the deck
    and the header's seed give each the same draw."""

    def __init__(self, open_session, deck_path, stop_time):
        self.open_session = open_session
        self.spice = None
        self.deck_path = deck_path
        self.stop_time = stop_time
        self.code = None
        self.vdd = None
        self.time = 0.0
        self.ready = 0.0
        self.changed_at = None
        self.residue = 0.0            # bound on what the code changes still add, at residue_at
        self.residue_at = 0.0
        self.running = False

    def load(self):
        self.close()
        self.spice = self.open_session()
        self.spice.checked("set num_threads=1")
        self.spice.checked("set ngbehavior=hsa")
        self.spice.checked("set ng_nomodcheck")
        self.spice.checked("set norefvalue")
        self.spice.checked(f"source {self.deck_path}")
        self.running = False

    def close(self):
        if self.spice is not None:
            if self.running:
                self.spice.command("rusage everything")
            self.spice.close()
            self.spice = None

    def start(self, temp, vdd, code, settle=SETTLE_ENABLE):
        """A fresh transient at temp, starting at vdd with code, up to the end of the enable settle."""
        if self.spice is None or self.running:
            self.load()
        self.spice.checked(f"option temp={temp}")
        self._apply_code(code)
        self.spice.checked(f"alter vsup dc = {vdd}")
        self.vdd = vdd
        self.time = 0.0
        self.ready = settle
        self.changed_at = None
        self.residue = 0.0
        self.residue_at = 0.0

    def _apply_code(self, code):
        for bit in range(BITS):
            self.spice.checked(f"alter vt{bit} dc = {(code >> bit) & 1}")
        self.code = code

    def left(self, instant):
        """Bound on what the code changes of this transient still add at instant."""
        return self.residue * math.exp(-(instant - self.residue_at) / BILINEAR_TAU)

    def set_code(self, code, resolution=RESOLUTION):
        """Set the code, and read no earlier than every change has settled to resolution.
        The changes all settle through the one pole, so their bounds add up to one."""
        if code != self.code:
            self.residue = self.left(self.time) + abs(code - self.code) * STEP_BOUND
            self.residue_at = self.time
            self.changed_at = self.time
            self._apply_code(code)
        if self.changed_at is not None:
            settle = self.residue_at + BILINEAR_TAU * math.log(self.residue / resolution)
            self.ready = max(self.ready, self.changed_at + SETTLE_CODE_LEAST, settle)

    def read_early(self, name, label):
        """Offset read SETTLE_CODE_LEAST after the last code change, or None when the sign is
        not certain yet or no code changed in this transient."""
        if self.changed_at is None:
            return None
        times = read_times(max(self.changed_at + SETTLE_CODE_LEAST, self.time))
        if times[0] >= self.ready:
            return None
        offset = self.read(name, label, times)
        left = self.left(times[0])
        certain = sign_is_certain(offset, left)
        # echo drops commas
        self.spice.checked(f"echo early read of {label} at {times[0] * 1e3:.4f} ms is {offset * 1e3:.4f} mV"
                           f" with {left * 1e3:.4f} mV left so the code {'is decided' if certain else 'waits'}")
        return offset if certain else None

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

    def read(self, name, label, times=None):
        """Settled offset (out minus vcm) in volts, averaged over READ_PERIODS reads at the end of ph2."""
        if times is None:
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
    change = code_settle(2 << BITS, CHECK_RESOLUTION) + 2 * reads
    return max(SETTLE_ENABLE, SETTLE_CHECK) + (BITS + 2) * change + 1e-3


def trim(bench, report=print):
    """Search at the trim point, then read the chosen code at every temperature and supply.
    Each check point but the trim point starts a transient of its own at its supply. A supply
    stepped inside a transient kicks every integrator, and the output rings for more than
    4 ms, longer than an enable settle."""
    bench.start(TRIM_TEMP, TRIM_VDD, 1 << (BITS - 1))
    first = {}

    def measure(code):
        bench.set_code(code)
        offset = bench.read(f"off_c{code}", f"code {code}")
        first.setdefault(code, offset)
        return offset

    def early(code):
        bench.set_code(code)
        offset = bench.read_early(f"early_c{code}", f"code {code}")
        if offset is not None:
            first.setdefault(code, offset)
        return offset

    code, readings = binary_search(measure, early=early)

    # Search figures
    # A code decided early and never read in full prints its early read, good only for its sign.
    for trial, offset in first.items():
        report(f"off_c{trial}_mv = {readings.get(trial, offset) * 1e3:.4f}")

    results = {}
    for temp in CHECK_TEMPS:
        for vdd in CHECK_SUPPLIES:
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                bench.set_code(code, CHECK_RESOLUTION)
            else:
                bench.start(temp, vdd, code, SETTLE_CHECK)
            tag = f"t{temp}_v{round(vdd * 100)}".replace("-", "m")
            offset = bench.read(f"res_{tag}", f"code {code} at {temp} C and {vdd} V")
            report(f"res_{tag}_mv = {offset * 1e3:.4f}")
            results[(temp, vdd)] = offset
    bench.close()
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
    parser.add_argument("--top", nargs="*", default=[str(ROOT / name) for name in TOPS],
                        help="netlists above the leaf cells, ending with the top subcircuit")
    parser.add_argument("--subckt", default=TOP_SUBCKT, help="the top subcircuit to trim")
    parser.add_argument("--input-offset-mv", type=float, default=0.0,
                        help="hold the input this far above mid-rail, for a correction near full scale")
    parser.add_argument("--serve", metavar="LOG", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.serve:
        return serve(args.serve)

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
    deck_path.write_text(bench_deck(header, netlist, tops, args.subckt, args.input_offset_mv * 1e-3))
    log_path = workdir / "trim.log"
    log_path.write_text("")

    bench = FilterBench(lambda: SessionProcess(log_path), deck_path, stop_time())
    try:
        code, readings, results = trim(bench)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    for name, value in summary(code, readings, results).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(use.ru_utime + use.ru_stime for use in usage) / 60:.2f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
