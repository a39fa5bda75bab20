"""The cascade and its OTA parameters at the corner of one signoff run."""

import pathlib
import re

from model import blocks, netlist
from model.cascade import Cascade, Parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
SECTIONS = ["sec_lq2", "sec_hq", "sec_lq1", "sec_bl"]
TRIMMED = "xbl"


def subckt_blocks(text):
    """Every .subckt ... .ends block of a deck, as text."""
    return "\n".join(m.group(0) for m in
                     re.finditer(r"^\.subckt\b.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I))


def netlist_text(paths):
    """Simulated netlists, then the top level and every section that they lack, from
    the schematics that the decks include."""
    text = "\n".join(pathlib.Path(p).read_text() for p in paths)
    defined = set(netlist.subcircuits(text))
    extra = []
    for name in ["livbessel"] + SECTIONS:
        if name not in defined:
            extra.append((ROOT / "cells" / f"{name}.spice").read_text())
    return text + "\n" + "\n".join(extra)


def schematics():
    return {name: (ROOT / "cells" / f"{name}.spice").read_text() for name in SECTIONS}


def build(header, netlist_paths, workdir, top="livbessel", with_noise=False, sections_paths=()):
    """(cascade, parameters, facts) from block simulations at this corner. The block decks
    include netlist_paths; the cascade is read from those and sections_paths."""
    text = netlist_text(list(netlist_paths) + list(sections_paths))
    sections = netlist.read_cascade(text, schematics(), top)
    unit, sigma_unit, coefficient = blocks.capacitor_unit(header, netlist_paths, workdir)
    cascade = Cascade(sections, unit)
    trimmed = [k for k, amp in enumerate(cascade.amplifiers) if amp[0] == TRIMMED]
    if len(trimmed) != 1:
        raise blocks.BlockError(f"{len(trimmed)} OTAs in {TRIMMED}, expected one")
    loads = [{p: cascade.feedback(k, p)[1] for p in (1, 2)} for k in range(len(cascade.amplifiers))]
    gains, unity, cin, offsets, trim = blocks.amplifiers(header, netlist_paths, workdir, loads,
                                                         trimmed[0])
    params = Parameters(gains, unity, cin, offsets)
    facts = {"unit": unit, "sigma_unit": sigma_unit, "coefficient": coefficient,
             "trim": trim, "trimmed": trimmed[0], "loads": loads}
    if with_noise:
        facts["density"] = blocks.noise(header, netlist_paths, workdir, loads[trimmed[0]][2])
    return cascade, params, facts


def from_deck_run(folder, top):
    """Header, netlists and sections of a deck run by signoff: run.sp holds the header, the
    subcircuits that the deck included and the deck; cells.spice the cells."""
    folder = pathlib.Path(folder).resolve()
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    for path in (deck, cells):
        if not path.exists():
            raise blocks.BlockError(f"{path}: no such file")
    lines = deck.read_text().splitlines()
    marker = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(marker) != 1:
        raise blocks.BlockError(f"{deck}: no single include of cells.spice")
    head = lines[:marker[0]]
    if not any(line.startswith(".temp") for line in head):
        raise blocks.BlockError(f"{deck}: no .temp before the cells")
    header = folder / "model_header.spice"
    header.write_text("\n".join(head) + "\n")
    sections = folder / "model_sections.spice"
    sections.write_text(subckt_blocks(deck.read_text()) + "\n")
    workdir = folder / "model"
    workdir.mkdir(exist_ok=True)
    return build(header, [cells.resolve()], workdir, top=top, sections_paths=[sections])
