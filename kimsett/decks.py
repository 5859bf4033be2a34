"""Deck text shared by the ring and loop benches."""

import os
from pathlib import Path

import numpy as np

from kimsett import measure, spice

ROOT = Path(__file__).resolve().parent.parent
BANDS = 32
UNITS = BANDS - 1
# The held oscillator runs start with the ring running and the band bias at its operating point,
# so they are read from 0.5 ns: at band 16, vctrl 0.3889 V, tt, 0.5 to 2.5 ns and 4 to 8 ns
# agree within 0.02 %.
SETTLE = 0.5e-9
STOP = 2.5e-9
START_STOP = 0.5e-9
# nets that the oscillator decks drive from sources, which an initial condition must not hold
SOURCE_NETS = {"vdd", "vctrl", "slew_bypass", "enable", "release", "ring_supply", "div_sel0", "div_sel1"} | {
    f"th{k}" for k in range(UNITS)}
OPTIONS = "method=trap rshunt=1e10 xtrtol=7"


def corner():
    """The corner that signoff set for this run."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
        }
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


def wire_cap():
    return os.environ.get("KIMSETT_WIRE_CAP", "0.15f")


def window(vdd):
    """Window edges and centre on vctrl, as fractions of the supply."""
    return {"low": 0.3571 * vdd, "mid": 0.5 * vdd, "high": 0.6429 * vdd}


def thermometer(code):
    if not 0 <= code <= UNITS:
        raise ValueError(f"band code {code} outside 0..{UNITS}")
    return [1 if bit < code else 0 for bit in range(UNITS)]


def preamble(title, run, parents, options=OPTIONS):
    lines = [f"* {title}",
             f".include {run['header']}",
             f".include {run['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / name}.sp" for name in parents]
    lines += [f".param wire_cap={wire_cap()}",
              f".options {options}",
              f"vsupply vdd 0 {run['vdd']}"]
    return lines


def wires(nets):
    return [f"cw_{net.replace('.', '_')} {net} 0 {{wire_cap}}" for net in nets]


def bias_nodeset(instance, vdd):
    """Start values for the band bias, so the operating point finds the running beta reference."""
    scale = vdd / 0.7
    nodes = {"nbias": 0.297, "pbias": 0.41, "gref": 0.348, "ref_drive": 0.348, "gfine": 0.45,
             "fine_sense": 0.35, "ref_sense": 0.475, "rail": 0.572}
    return ".nodeset " + " ".join(f"v({instance}.{node})={value * scale:.4f}" for node, value in nodes.items())


def bias_alone(run, code, vctrl, bypass=False, nodeset=False):
    """Band bias alone with vring held at a typical ring voltage, for its operating point."""
    vdd = run["vdd"]
    bits = " ".join(f"th{k}" for k in range(UNITS))
    lines = preamble(f"kimsett band bias operating point, band {code}, vctrl {vctrl:.4f} V", run, ["band_bias"])
    lines += [f"vctrl vctrl 0 {vctrl}", f"vslew slew_bypass 0 {vdd if bypass else 0}", f"venable enable 0 {vdd}",
              f"vring vring 0 {0.41 * vdd / 0.7:.4f}"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(thermometer(code))]
    lines += [f"xbias vctrl {bits} slew_bypass enable vring icp vdd 0 band_bias",
              "nicp icp icp 0 0 nmos_rvt l=42n nfin=8"]
    if nodeset:
        lines += [bias_nodeset("xbias", vdd)]
    lines += [".control", "op", "print all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def internal(node):
    """True for a device's internal node (the model's drain or source prime), which .ic cannot set."""
    return "#" in node


def operating_point(log):
    """Node voltages that an op with "print all" wrote to its log, internal device nodes left out."""
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=" or internal(parts[0]) or parts[0].startswith("@"):
            continue
        values[parts[0]] = float(parts[2])
    return values


def initial_conditions(values):
    """An .ic line holding each node of {node path: volts}, in sorted order."""
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(values.items()))


def bias_start(log, instance="xbias", nets=None, overrides=None):
    """Initial conditions for every node of the band bias and its supplies, from its own operating point.

    The whole deck has no operating point that ngspice finds reliably, so it starts from these with uic.
    instance is the band bias's path in the deck, and nets maps the operating-point deck's top-level nets
    to the deck's own names (None keeps them as they are). overrides gives nodes, by their path in the
    deck, whose start values come from elsewhere.
    """
    values = {}
    for node, value in operating_point(log).items():
        if node.startswith("xbias."):
            values[instance + node[len("xbias"):]] = value
        elif nets is None:
            values[node] = value
        elif node in nets:
            values[nets[node]] = value
    if len(values) < 20:
        raise ValueError("the band bias operating point printed too few nodes")
    for node, value in (overrides or {}).items():
        if node not in values:
            raise ValueError(f"{node} is not a node of the band bias operating point")
        values[node] = value
    return initial_conditions(values)


def oscillator(run, code, vctrl, start, bypass=False, step_ps=4.0, probe=False, divider=False, stop=STOP,
               options=OPTIONS, held=False):
    """Band bias, ring and the eight output buffers at one band and one control voltage.

    probe reads the ring's supply current through a zero-volt source, and divider clocks
    the transistor divider (ratio 8) from phase 0 in place of its gate copy. Without held the
    deck is a start run: it starts from start with uic, releases the ring at 0.1 ns and writes
    every node to start.raw. With held, start holds a running state (see held_start), from
    which the deck's operating point starts with the ring released.
    """
    vdd = run["vdd"]
    phases = " ".join(f"p{k}" for k in range(8))
    bits = " ".join(f"th{k}" for k in range(UNITS))
    supply = "ring_supply" if probe else "vring"
    parents = ["band_bias", "divider"] if divider else ["band_bias"]
    lines = preamble(f"kimsett oscillator, band {code}, vctrl {vctrl:.4f} V", run, parents, options)
    lines += [f"vctrl vctrl 0 {vctrl}",
              f"vslew slew_bypass 0 {vdd if bypass else 0}",
              f"venable enable 0 {vdd}",
              f"vrelease release 0 {vdd}" if held else f"vrelease release 0 pwl(0 0 100p 0 120p {vdd})"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(thermometer(code))]
    lines += [f"xbias vctrl {bits} slew_bypass enable vring icp vdd 0 band_bias",
              "nicp icp icp 0 0 nmos_rvt l=42n nfin=8",
              f"xring {supply} release {phases} vdd 0 ring"]
    if probe:
        lines += ["vring_probe vring ring_supply 0"]
    lines += [start]
    for k in range(8):
        lines += [f"xbuffer{k} p{k} ph{k} aux{k} vdd 0 output_buffer", f"cload{k} ph{k} 0 10f"]
        if not (divider and k == 0):
            lines += [f"nload{k}_p vdd aux{k} vdd vdd pmos_rvt l=21n nfin=3",
                      f"nload{k}_n 0 aux{k} 0 0 nmos_rvt l=21n nfin=4"]
    saved = "v(ph0)"
    if probe:
        saved += " v(vring) i(vring_probe)"
    if divider:
        lines += ["vdivider0 div_sel0 0 0", f"vdivider1 div_sel1 0 {vdd}",
                  "xdivider aux0 div_sel0 div_sel1 enable fb vdd 0 divider",
                  "nfb_p vdd fb vdd vdd pmos_slvt l=21n nfin=6",
                  "nfb_n 0 fb 0 0 nmos_slvt l=21n nfin=6"]
        saved += " v(fb)"
    lines += wires(["vring", "icp"] + [f"p{k}" for k in range(8)] + [f"aux{k}" for k in range(8)]
                   + (["fb"] if divider else []))
    if held:
        lines += [f".tran 1p {stop:.4e} 0 {step_ps}p", ".control", "set wr_singlescale", "set wr_vecnames",
                  f"save {saved}", "run", f"wrdata oscillator.dat {saved}"]
    else:
        lines += [f".tran 1p {START_STOP:.4e} 0 {step_ps}p uic", ".control", "set filetype=ascii",
                  "save all", "run", "write start.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_start(run, code, vctrl, folder, bypass=False, probe=False, divider=False, options=OPTIONS):
    """Initial conditions for an oscillator deck: the running ring of a start run, and the band
    bias's own operating point.

    A start run goes from the band bias's operating point with uic. Under uic the model's
    internal drain and source nodes start at zero, and their first step kicks the band bias's
    microsecond filters by a few millivolts, which moves the ring current by about 3 %. The
    start run therefore gives only the ring, buffers and divider, running at its last point;
    the band bias's nodes come from its operating point, and the deck's own operating point,
    without uic, holds them all.
    """
    log = bias_operating_point(run, code, vctrl, folder / "bias", bypass)
    spice.run(oscillator(run, code, vctrl, bias_start(log), bypass, probe=probe, divider=divider, options=options),
              folder / "start", "start")
    raw = folder / "start" / "start.raw"
    wave = spice.read_raw(raw, ["time", "v(ph0)"])
    if wave["time"][-1] < START_STOP * 0.999:
        raise spice.SpiceError(f"the start run in {folder} ended at {wave['time'][-1]:.3e} s")
    # Only the last point is used, and a run's raw file holds a few megabytes.
    raw.unlink()
    held = {name[2:-1]: values[-1] for name, values in wave.items()
            if name.startswith("v(") and name[2:-1] not in SOURCE_NETS and not internal(name[2:-1])}
    bias = {node: value for node, value in operating_point(log).items() if node.startswith("xbias.")}
    missing = [node for node in bias if node not in held]
    if missing:
        raise spice.SpiceError(f"the start run in {folder} wrote no value for {', '.join(missing[:5])}")
    held.update(bias)
    return initial_conditions(held)


def band_logic():
    """The band logic's d_cosim subcircuit, pointed at the compiled RTL."""
    compiled = ROOT / "build" / "rtl" / "kimsett_ctrl_cosim.vvp"
    if not compiled.is_file():
        raise SystemExit(f"{compiled} is missing: run make cosim")
    text = (ROOT / "benches" / "band_logic.inc").read_text()
    if "@KIMSETT_COSIM_VVP@" not in text:
        raise SystemExit("benches/band_logic.inc has no place for the compiled logic")
    return text.replace("@KIMSETT_COSIM_VVP@", str(compiled))


def logic_instance(bits):
    preset = " ".join(f"preset{bit}" for bit in range(5))
    band = " ".join(f"band{bit}" for bit in range(5))
    return (f"xlogic refclk fb comp_hi comp_lo reset_n track_enable closing {preset} {bits} "
            f"slew_bypass precharge inner locked loss_of_lock search_done band_at_limit {band} vdd 0 band_logic")


def bias_operating_point(run, code, vctrl, folder, bypass=False):
    """The band bias's own operating point, tried plain first and then from typical start values.

    Either can miss on these models, depending on the corner and temperature.
    """
    try:
        log, _ = spice.run(bias_alone(run, code, vctrl, bypass), folder, "bias")
    except spice.SpiceError:
        log, _ = spice.run(bias_alone(run, code, vctrl, bypass, nodeset=True), folder, "bias_nodeset")
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[:2] == ["vring#branch", "="] and float(parts[2]) > 0.1e-3:
            return log
    raise spice.SpiceError(f"the band bias gives no ring current at band {code}, vctrl {vctrl:.4f} V")


def oscillator_frequency(run, code, vctrl, bypass=False):
    """Frequency of phase 0 at one band and one control voltage, after the ring has settled.

    bypass sets slew_bypass as the search holds it. Band 16 at tt runs 0.29 % faster that way.
    """
    folder = run["folder"] / f"band{code:02d}_{vctrl:.4f}{'_bypass' if bypass else ''}"
    start = held_start(run, code, vctrl, folder, bypass)
    spice.run(oscillator(run, code, vctrl, start, bypass, held=True), folder, "oscillator")
    wave = spice.read_wrdata(folder / "oscillator.dat")
    return measure.frequency(wave["time"], wave["v(ph0)"], run["vdd"] / 2, SETTLE, STOP)


def oscillator_point(run, code, vctrl, bypass=True, divider=False):
    """Frequency, mean vring and mean ring current at one band and control voltage.

    The means are taken over whole ring cycles after the ring has settled. With divider,
    the point also holds the ring cycles in each feedback period and the delay from a phase 0
    edge to the fb edge that follows it.
    """
    vdd = run["vdd"]
    stop = 9e-9 if divider else STOP
    name = f"fit{code:02d}_{vctrl:.4f}{'_bypass' if bypass else ''}{'_divider' if divider else ''}"
    folder = run["folder"] / name
    # the divider's flops need the loop decks' charge tolerance to run through at every corner
    options = OPTIONS + (" chgtol=1e-16" if divider else "")
    start = held_start(run, code, vctrl, folder, bypass, probe=True, divider=divider, options=options)
    spice.run(oscillator(run, code, vctrl, start, bypass, probe=True, divider=divider, stop=stop,
                         options=options, held=True), folder, "oscillator")
    wave = spice.read_wrdata(folder / "oscillator.dat", ["v(ph0)", "v(vring)", "i(vring_probe)"])
    t = wave["time"]
    phase_edges = measure.crossings(t, wave["v(ph0)"], vdd / 2, "rise")
    edges = phase_edges[phase_edges >= SETTLE]
    if edges.size < 3:
        raise SystemExit(f"band {code} at {vctrl:.4f} V: the ring made {edges.size} cycles after {SETTLE:g} s")
    point = {"frequency": measure.frequency(t, wave["v(ph0)"], vdd / 2, SETTLE, stop),
             "vring": measure.average(t, wave["v(vring)"], edges[0], edges[-1]),
             "current": measure.average(t, wave["i(vring_probe)"], edges[0], edges[-1])}
    if divider:
        fb = wave["v(fb)"]
        point["counts"] = measure.cycles_per_period(t, wave["v(ph0)"], fb, vdd / 2, SETTLE)
        rises = measure.crossings(t, fb, vdd / 2, "rise")
        rises = rises[rises >= SETTLE]
        before = np.searchsorted(phase_edges, rises) - 1
        if rises.size == 0 or np.any(before < 0):
            raise SystemExit("the divider gave no fb edge after a phase 0 edge")
        point["delay"] = float(np.mean(rises - phase_edges[before]))
    return point
