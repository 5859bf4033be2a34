"""Threshold mismatch written into copies of subcircuits.

Every device of a mismatched cell gets the BSIM-CMG instance parameter delvtrand, drawn from a
normal distribution of sigma/sqrt(nfin). A cell instantiated more than once inside another gets a
copy for each instance, so that no two instances share their offsets.
"""

import math
import re
from pathlib import Path

import numpy as np

SIGMA_ONE_FIN = 10e-3

_FINS = re.compile(r"(?i)(?<![\w])nfin\s*=\s*(\S+)")
_PARAMETER = re.compile(r"^\w+\s*=")


def device_fins(line):
    """Fin count of an ASAP7 device line, which must give nfin as a positive whole number."""
    found = _FINS.findall(line.split("$")[0])
    if len(found) != 1:
        raise ValueError(f"device line gives nfin {len(found)} times: {line.strip()}")
    try:
        fins = float(found[0])
    except ValueError:
        raise ValueError(f"nfin is not a number: {line.strip()}")
    if fins < 1 or fins != int(fins):
        raise ValueError(f"nfin must be a positive whole number: {line.strip()}")
    return int(fins)


def subcircuits(text):
    """Subcircuit definitions of a netlist as {name: lines}, each from .subckt to .ends.

    Continuation lines are joined to the line they continue.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    cells = {}
    current = None
    for line in joined:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} holds another: {line.strip()}")
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line.strip()}")
            current = words[1].lower()
            if current in cells:
                raise ValueError(f"subcircuit {current} is defined twice")
            cells[current] = [line]
        elif current is not None:
            cells[current].append(line)
            if keyword == ".ends":
                current = None
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells


def _instance_cell(words):
    """The subcircuit that an instance line names: its last word before any parameter."""
    names = [word for word in words[1:] if not _PARAMETER.match(word) and word.lower() != "params:"]
    if len(names) < 2:
        raise ValueError(f"instance line names no subcircuit: {' '.join(words)}")
    return names[-1].lower(), words.index(names[-1])


def mismatched(cells, tops, rng, sigma=SIGMA_ONE_FIN):
    """Copies of the top cells, and of every cell under them, with delvtrand on each device.

    cells maps names to definitions as subcircuits() gives them. Each top cell keeps its name,
    and a cell instantiated below gets a copy named after the instance path. Offsets are drawn
    from rng in the order of the top cells and of the lines under them. Returns (text, offsets),
    offsets mapping each device's path (top cell and instances, then the device) to
    (nfin, volts).
    """
    sigma = float(sigma)
    if not sigma > 0 or not math.isfinite(sigma):
        raise ValueError(f"sigma must be positive, not {sigma}")
    written, offsets = [], {}

    def copy(name, new_name, path):
        if name not in cells:
            raise ValueError(f"subcircuit {name} is not defined")
        lines = cells[name]
        header = lines[0].split()
        out = [" ".join([header[0], new_name] + header[2:])]
        for line in lines[1:]:
            words = line.split()
            first = words[0][0].lower() if words else ""
            if first == "n":
                fins = device_fins(line)
                volts = float(rng.normal(0.0, sigma / math.sqrt(fins)))
                offsets[".".join(path + [words[0].lower()])] = (fins, volts)
                body, dollar, note = line.partition("$")
                line = f"{body.rstrip()} delvtrand={volts:.6e}" + (f" {dollar}{note}" if dollar else "")
            elif first == "x":
                child, index = _instance_cell(words)
                instance = words[0].lower()
                child_name = f"{new_name}_{instance}"
                copy(child, child_name, path + [instance])
                words[index] = child_name
                line = " ".join(words)
            elif first == "m":
                raise ValueError(f"an ASAP7 device starts with N, not M: {line.strip()}")
            elif words and words[0].lower() == ".ends":
                line = f".ends {new_name}"
            out.append(line)
        written.append("\n".join(out))

    for top in tops:
        copy(top.lower(), top.lower(), [top.lower()])
    return "\n\n".join(written) + "\n", offsets


def write_cases(cases, cells_of, folder):
    """Write the cells of each case, {name: seed or None}, to folder/NAME/cells.sp, where
    cells_of(seed) gives (text, {device: (fins, volts)}), and return {name: path}."""
    paths = {}
    for name, seed in cases.items():
        text, offsets = cells_of(seed)
        if seed is not None:
            spread = np.array([volts * np.sqrt(fins) for fins, volts in offsets.values()])
            print(f"{name}: {len(offsets)} devices, delvtrand times sqrt(nfin) has sigma {np.std(spread) * 1e3:.2f} mV")
        case_folder = Path(folder) / name
        case_folder.mkdir(parents=True, exist_ok=True)
        paths[name] = case_folder / "cells.sp"
        paths[name].write_text(text)
    return paths
