#!/usr/bin/env python3
# =============================================================================
# schematic.py   Place a leaf cell's device list as an xschem sheet
# =============================================================================
"""Usage: schematic.py SOURCE.net OUT.sch

SOURCE is one .subckt in SPICE form. Each device line may end in '$ reason', which
is drawn as a note beside the device. A line '*.PININFO a:I b:O c:B' gives port
directions (default inout). Nets are joined by labels, so the sheet reads as a
list of devices in xschem and netlists back to the same circuit.
"""

import os
import re
import sys
from pathlib import Path

PDK_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
XSCHEM_DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")
COLUMN_PITCH = 520
ROW_PITCH = 120
ROWS_PER_COLUMN = 24


def symbol_path(name):
    for folder in (PDK_SYMBOLS, XSCHEM_DEVICES, Path("/usr/share/xschem/xschem_library/devices")):
        path = folder / name
        if path.exists():
            return path
    raise SystemExit(f"schematic.py: no symbol {name}")


def read_symbol(name):
    """Pins in netlist order as (name, x, y), and the template's attributes."""
    text = symbol_path(name).read_text()
    pins = []
    for x1, y1, x2, y2, attributes in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text):
        pin = re.search(r"name=(\S+)", attributes)[1]
        pins.append((pin, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2))
    template = re.search(r'template="(.*?)"\s*\n', text, re.S)
    body = template[1] if template else ""
    attributes = dict(re.findall(r'(\w+)=(\\\\"\'[^\']*\'\\\\"|\S+)', body))
    attributes = {key: value.replace('\\\\"', '"') for key, value in attributes.items()}
    return pins, attributes


def classify(words):
    """Symbol file and attribute dictionary for one device line."""
    name = words[0]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    kind = name[0].upper()
    if kind == "X" and nodes and nodes[-1].startswith("sky130_fd_pr__"):
        model = nodes.pop()[len("sky130_fd_pr__"):]
        symbol = f"sky130_fd_pr/{model}.sym"
        return symbol, nodes, {"model": model, "spiceprefix": "X", **{k.replace("mult", "mult"): v for k, v in params.items()}}, name[1:]
    if kind == "C":
        return "capa.sym", nodes[:2], {"value": nodes[2], "m": "1"}, name
    if kind == "R":
        return "res.sym", nodes[:2], {"value": nodes[2], "m": "1"}, name
    raise SystemExit(f"schematic.py: can't draw {name}: only kit devices (X... sky130_fd_pr__...), C and R")


def attribute_text(values):
    parts = []
    for key, value in values.items():
        if re.search(r"[\s'\"]", value) and not value.startswith('"'):
            value = '"' + value + '"'
        parts.append(f"{key}={value}")
    return " ".join(parts)


def convert(source):
    text = source.read_text()
    joined = re.sub(r"\n\+", " ", text)
    header = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", joined)
    if not header:
        raise SystemExit(f"schematic.py: {source} has no .subckt")
    cell, ports = header[1], header[2].split()
    info = re.search(r"(?im)^\*\.pininfo\s+(.*)$", joined)
    directions = dict(item.split(":") for item in info[1].split()) if info else {}
    title = next((line.strip("* ").strip() for line in text.split("\n")
                  if line.startswith("* ") and not set(line.strip("* ").strip()) <= set("=")), cell)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{title}}} 0 -200 0 0 0.6 0.6 {{}}")
    out.append(f"T {{Placed by tools/schematic.py from {source.as_posix()}; edit that file, not this one.}} 0 -140 0 0 0.3 0.3 {{}}")
    for index, port in enumerate(ports):
        symbol = {"I": "ipin.sym", "O": "opin.sym"}.get(directions.get(port, "B"), "iopin.sym")
        out.append(f"C {{{symbol}}} 0 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    body = re.search(r"(?ims)^\.subckt.*?$(.*?)^\.ends", joined)[1]
    label = 0
    for count, line in enumerate(line for line in body.split("\n") if line.strip() and line.strip()[0] not in "*."):
        line, _, reason = line.partition("$")
        symbol, nodes, given, name = classify(line.split())
        pins, template = read_symbol(symbol)
        if len(nodes) != len(pins):
            raise SystemExit(f"schematic.py: {name} has {len(nodes)} nodes, its symbol {len(pins)}")
        values = {"name": name, **{k: v for k, v in template.items() if k != "name"}, **given}
        x = 400 + (count // ROWS_PER_COLUMN) * COLUMN_PITCH
        y = (count % ROWS_PER_COLUMN) * ROW_PITCH
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attribute_text(values)}}}")
        for (pin, px, py), node in zip(pins, nodes):
            label += 1
            flip = 1 if px >= 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{label} sig_type=std_logic lab={node}}}")
        if reason.strip():
            out.append(f"T {{{reason.strip()}}} {x + 90} {y - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    Path(sys.argv[2]).write_text(convert(Path(sys.argv[1])))
