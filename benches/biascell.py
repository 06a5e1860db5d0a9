"""Bias cell instances for benches"""
import re

VALUE = re.compile(r"^(?:dc|ac|pulse|pwl|sin|exp|sffm|am|trrandom|trnoise|\{|[-+0-9.])", re.IGNORECASE)
KEYWORDS = {"if", "import", "include", "iplot", "in"}
OUTPUTS = ("ib_vco", "ib_mil", "ib_cml", "ib_c2c", "ib_cp", "ib_ob")


def bias_cell(nets=None, name="xbias", vdd="vdd", vss="vss", pd="0", pchg=None):
    """Lines that place the bias cell with its outputs on the given nets (output name to net).

    An output that no block takes sinks into a diode-connected nfet, as a block's own input
    would. pd defaults to ground, so the operating point already holds every current.
    """
    nets = dict(nets or {})
    unknown = set(nets) - set(OUTPUTS)
    if unknown:
        raise ValueError(f"the bias cell has no outputs {sorted(unknown)}")
    suffix = name[1:] if name.lower().startswith("x") else name
    pins, lines = [], []
    for output in OUTPUTS:
        net = nets.get(output)
        if net is None:
            net = f"{output}_{suffix}"
            lines.append(f"x{output}_{suffix} {net} {net} {vss} {vss} sky130_fd_pr__nfet_01v8 W=4 L=1")
        pins.append(net)
    pchg = pchg or f"pchg_{suffix}"
    return [f"{name} {vdd} {vss} {pd} {' '.join(pins)} {pchg} bias"] + lines


def spice_lines(text):
    """Element lines of a deck, also where a Python bench holds them in string literals."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        line = re.sub(r"^(?:lines\s*\+?=\s*\[?|\[)", "", line).strip()
        line = re.sub(r"^(?:[rbf]{0,2})([\"'])", "", line, flags=re.IGNORECASE)
        line = re.sub(r"[\"'],?\]?\)?,?$", "", line).strip()
        if line:
            lines.append(line)
    return lines


def ideal_bias_sources(text, bias_ports):
    """Current sources that feed a block's bias input, as (source line, instance line) pairs.

    bias_ports maps a cell name to the positions of its bias inputs among its ports. A source
    counts when one of its two nodes is the net that an instance of such a cell puts on a bias
    input.
    """
    lines = spice_lines(text)
    bias_nets = {}
    for line in lines:
        words = line.split()
        if len(words) < 3 or words[0][0] not in "xX":
            continue
        cell = words[-1]
        for position in bias_ports.get(cell, ()):
            if position + 1 < len(words) - 1:
                bias_nets.setdefault(words[position + 1], line)
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in KEYWORDS:
            continue
        if len(words) < 4 or not re.match(r"^[iI][\w{}]*$", words[0]) or not VALUE.match(words[3]):
            continue
        for node in words[1:3]:
            if node in bias_nets:
                found.append((line, bias_nets[node]))
                break
    return found
