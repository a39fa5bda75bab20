#!/usr/bin/env python3

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.netlist import MIM, NetlistError, instance, read_section, subcircuits  # noqa: E402

# The kit's nominal area capacitance on a 5 um unit, whose sides grow by 0.15 um.
UNIT_FARADS = 2.0e-15 * 5.15 * 5.15
LIMIT = 0.002


class RatioError(Exception):
    pass


# SCHEMATIC

def schematic_capacitors(text, cell):
    """Name, top net, bottom net and rounded unit count of every MIM capacitor."""
    circuits = subcircuits(text)
    if cell not in circuits:
        raise RatioError(f"{cell}: no subcircuit in its schematic")
    ports, body = circuits[cell]
    found = []
    for line in body:
        if line[0].lower() != "x":
            continue
        label, nodes, model, params = instance(line)
        if model != MIM:
            continue
        units = params.get("mult", params.get("m"))
        if units is None or not units.isdigit() or int(units) < 1:
            raise RatioError(f"{cell}: no unit count on {line}")
        found.append((label[1:].upper(), nodes[0], nodes[1], int(units)))
    if not found:
        raise RatioError(f"{cell}: no {MIM} in the schematic")
    return found, read_section(cell, body, ports)


def integrators(section):
    """Virtual ground and output of every amplifier, and the plates switched onto each
    virtual ground."""
    found = []
    for _, negative, output in section.amplifiers:
        plates = {b if a == negative else a for a, b, _ in section.switches if negative in (a, b)}
        plates.discard(output)
        found.append((negative, output, plates))
    return found


# EXTRACTED NETLIST

def couplings(section):
    """Fixed capacitance and MIM units between each pair of nets."""
    farads = {}
    units = {}
    for capacitor in section.capacitors:
        key = frozenset((capacitor.a, capacitor.b))
        if len(key) < 2:
            continue
        farads[key] = farads.get(key, 0.0) + capacitor.farads
        units[key] = units.get(key, 0.0) + capacitor.units
    return farads, units


def measure(schematic_text, extracted_text, cell, unit=UNIT_FARADS):
    """Per-unit value of every capacitor (its units and the extracted coupling between
    its two nets) and the ratio errors of the section."""
    capacitors, schematic = schematic_capacitors(schematic_text, cell)
    circuits = subcircuits(extracted_text)
    if cell not in circuits:
        raise RatioError(f"{cell}: no subcircuit in the extracted netlist")
    ports, body = circuits[cell]
    try:
        drawn = read_section(cell, body, ports, schematic)
    except NetlistError as error:
        raise RatioError(str(error)) from error
    farads, units = couplings(drawn)
    stages = integrators(schematic)

    values = {}
    for name, top, bottom, count in capacitors:
        key = frozenset((top, bottom))
        if units.get(key, 0) != count:
            raise RatioError(f"{cell}: {name} has {units.get(key, 0):g} drawn units for {count}")
        value = count * unit + farads.get(key, 0.0)
        values[name] = (top, bottom, count, value / count)

    # RATIOS
    ratios = []
    by_nets = {(top, bottom): name for name, (top, bottom, _, _) in values.items()}
    for ground, output, plates in stages:
        base = by_nets.get((ground, output)) or by_nets.get((output, ground))
        if base is None:
            raise RatioError(f"{cell}: no integrating capacitor from {ground} to {output}")
        fed = [name for name, (top, bottom, _, _) in values.items()
               if name != base and ({top, bottom} & (plates | {ground}))]
        for name in fed:
            ratios.append((name, base))
        for plate in sorted(plates):
            shared = [name for name in fed if plate in values[name][:2]]
            for first, second in zip(shared, shared[1:]):
                ratios.append((first, second))
    if not ratios:
        raise RatioError(f"{cell}: no capacitor feeds a virtual ground")
    errors = [(a, b, values[a][3] / values[b][3] - 1.0) for a, b in ratios]
    return values, errors


def outside(errors, limit=LIMIT):
    return [f"{a}/{b}" for a, b, error in errors if abs(error) > limit]


# REPORT

def drawn_sections(config):
    cells = tomllib.loads(config.read_text()).get("cell", [])
    return [(cell["name"], cell["schematic"]) for cell in cells
            if cell.get("layout") and cell["name"].startswith("sec_")]


def report(cell, values, errors, unit=UNIT_FARADS):
    lines = [f"{cell}: unit {unit * 1e15:.3f} fF",
             f"  {'capacitor':<10} {'nets':<12} {'units':>5} {'fF/unit':>9} {'excess':>8}"]
    for name, (top, bottom, count, per_unit) in values.items():
        lines.append(f"  {name:<10} {top + '-' + bottom:<12} {count:>5} {per_unit * 1e15:>9.3f} "
                     f"{per_unit * 1e15 - unit * 1e15:>8.3f}")
    lines.append(f"  {'ratio':<10} {'error %':>8}")
    for a, b, error in errors:
        mark = "  FAIL" if outside([(a, b, error)]) else ""
        lines.append(f"  {a + '/' + b:<10} {100 * error:>+8.3f}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", nargs="?", default="signoff/livbessel.toml")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of CELL.spice from signoff extract")
    args = parser.parse_args(argv)

    sections = drawn_sections(ROOT / args.config)
    if not sections:
        print(f"ratios: no drawn section in {args.config}")
        return 1
    failed = 0
    for cell, schematic in sections:
        extracted = ROOT / args.extracted / f"{cell}.spice"
        try:
            values, errors = measure((ROOT / schematic).read_text(), extracted.read_text(), cell)
        except (OSError, RatioError, NetlistError) as error:
            print(f"ratios: {cell}: {error}")
            failed += 1
            continue
        print(report(cell, values, errors))
        worst = max(abs(error) for _, _, error in errors)
        failed += bool(outside(errors))
        print(f"{cell}: worst ratio error {100 * worst:.3f} % (limit {100 * LIMIT:.1f} %)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
