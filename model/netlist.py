"""Capacitors, switches and amplifiers of the filter sections, read from SPICE text."""

import math
import re
from dataclasses import dataclass, field

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE = 5.0
PHASE_LINES = {"ph1": 1, "ph1e": 1, "ph2": 2, "ph2e": 2}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Body lines of every subcircuit, by name, with its ports."""
    found = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            found[name] = (ports, [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        raise NetlistError(f"instance without a model: {line}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return words[0], plain[:-1], plain[-1], params


@dataclass
class Capacitor:
    a: str
    b: str
    farads: float = 0.0     # fixed value (wiring, extraction)
    units: float = 0.0      # MIM units


@dataclass
class Section:
    name: str
    ports: list
    capacitors: list = field(default_factory=list)
    switches: list = field(default_factory=list)     # (a, b, phase)
    amplifiers: list = field(default_factory=list)   # (positive, negative, output)
    drawn: bool = False


def read_section(name, body_lines, ports, schematic=None):
    """A section from the simulated netlist; a drawn one takes its amplifier nets from
    the schematic, since extraction flattens the OTAs."""
    section = Section(name, ports)
    for line in body_lines:
        head = line[0].lower()
        if head == "c":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"{name}: short capacitor line: {line}")
            section.capacitors.append(Capacitor(words[1], words[2], farads=number(words[3])))
        elif head == "x":
            label, nodes, model, params = instance(line)
            if model == MIM:
                if len(nodes) != 2:
                    raise NetlistError(f"{name}: capacitor with {len(nodes)} nodes: {line}")
                sides = [number(params.get(key, "1")) for key in ("w", "l")]
                if any(abs(side - UNIT_SIDE) > 1e-9 for side in sides):
                    raise NetlistError(f"{name}: capacitor that is not a {UNIT_SIDE:g} um unit: {line}")
                units = number(params.get("mult", params.get("m", "1")))
                section.capacitors.append(Capacitor(nodes[0], nodes[1], units=units))
            elif model == "tgate":
                if nodes[2] in PHASE_LINES:
                    section.switches.append((nodes[0], nodes[1], PHASE_LINES[nodes[2]]))
            elif model in ("ota", "ota_trim"):
                section.amplifiers.append((nodes[0], nodes[1], nodes[2]))
            elif "fet" in model and len(nodes) == 4:
                gate = nodes[1]
                phase = PHASE_LINES.get(gate) or PHASE_LINES.get(gate[:-1] if gate.endswith("b") else "")
                if phase:
                    section.switches.append((nodes[0], nodes[2], phase))
    if not section.amplifiers:
        if schematic is None:
            raise NetlistError(f"{name}: no OTA and no schematic to name them")
        section.amplifiers = list(schematic.amplifiers)
        section.drawn = True
        nets = {n for c in section.capacitors for n in (c.a, c.b)}
        for amplifier in section.amplifiers:
            for net in amplifier[1:]:
                if net not in nets:
                    raise NetlistError(f"{name}: OTA net {net} is not in the extracted netlist")
    if not section.switches:
        raise NetlistError(f"{name}: no phase switch")
    if not any(c.units for c in section.capacitors):
        raise NetlistError(f"{name}: no {MIM} unit")
    return section


def read_cascade(text, schematics, top="livbessel"):
    """Sections in signal order, with their input and output nets in the top level.

    text holds the top level and the sections as simulated; schematics maps a section's
    name to its schematic text, for the drawn one."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    _, top_lines = circuits[top]
    cascade = []
    for line in top_lines:
        if line[0].lower() != "x":
            continue
        label, nodes, model, _ = instance(line)
        if not model.startswith("sec_"):
            continue
        if model not in circuits:
            raise NetlistError(f"no subcircuit {model} for {label}")
        ports, body = circuits[model]
        schematic = None
        if model in schematics:
            ports_s, body_s = subcircuits(schematics[model]).get(model, (None, None))
            if body_s is None:
                raise NetlistError(f"no subcircuit {model} in its schematic")
            schematic = read_section(model, body_s, ports_s)
        section = read_section(model, body, ports, schematic)
        if len(nodes) != len(ports):
            raise NetlistError(f"{label}: {len(nodes)} nodes for {len(ports)} ports")
        cascade.append((label, section, dict(zip(ports, nodes))))
    if not cascade:
        raise NetlistError(f"no section in {top}")
    return cascade


def units_of(section):
    """MIM units between each pair of nets, for reports and tests."""
    totals = {}
    for c in section.capacitors:
        if c.units:
            key = tuple(sorted((c.a, c.b)))
            totals[key] = totals.get(key, 0) + c.units
    return totals
