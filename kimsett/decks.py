"""Deck text shared by the ring and loop benches."""

import os
import re
from pathlib import Path

import numpy as np

from kimsett import measure, spice

ROOT = Path(__file__).resolve().parent.parent
BANDS = 32
UNITS = BANDS - 1
# The held oscillator runs start with the ring running and the band bias at its operating point,
# so they are read from 0.5 ns: at band 16, vctrl 0.3889 V, tt, 0.5 to 2.5 ns and 4 to 8 ns
# agree within 0.02 %. The ring's period wanders by about 0.1 % over about 2 ns with vring, so
# a frequency alone is read over no less than 1.5 ns, which stays within 0.04 % of the 2 ns
# window at bands 0, 16 and 31 at tt, ss and ff where a 1 ns window does not. The points that
# also average vring and the ring current keep 2 ns, so that band 0 at ss still gives two whole
# cycles.
SETTLE = 0.5e-9
STOP = 2.5e-9
FREQUENCY_STOP = 2.0e-9
START_STOP = 0.5e-9
# nets that the oscillator decks drive from sources, which an initial condition must not hold
SOURCE_NETS = {"vdd", "vctrl", "slew_bypass", "enable", "release", "ring_supply", "div_sel0", "div_sel1"} | {
    f"th{k}" for k in range(UNITS)}
OPTIONS = "method=trap rshunt=1e10 xtrtol=7"
WIRE_CAP = "0.15f"
RUN_OPTIONS = OPTIONS + " klu"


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
            "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
        }
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


def fill(template, fields, folder=None):
    """A bench deck with every field between at signs filled in."""
    path = (folder or ROOT / "benches") / template
    text = path.read_text()
    for name, value in fields.items():
        if f"@{name}@" not in text:
            raise SystemExit(f"{path.name} has no field {name}")
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(part for part in text.split("@")[1::2] if part.isupper()))
    if left:
        raise SystemExit(f"{path.name} has fields left unfilled: {', '.join(left)}")
    return text


def wire_cap():
    """The wire load on every net, 0.15 fF unless KIMSETT_WIRE_CAP gives another in fF."""
    value = os.environ.get("KIMSETT_WIRE_CAP", WIRE_CAP)
    if not re.fullmatch(r"\d+(\.\d+)?f", value):
        raise SystemExit(f"KIMSETT_WIRE_CAP is {value!r}, not a capacitance in fF such as 0.30f")
    return value


def window(vdd):
    """Window edges and centre on vctrl, as fractions of the supply."""
    return {"low": 0.3571 * vdd, "mid": 0.5 * vdd, "high": 0.6429 * vdd}


def reservoir_start(instance, vdd):
    """An .ic line that starts the window comparator's edge reservoirs at their full-window taps,
    which they take tens of ns to reach from rest."""
    edges = code_window(vdd, 0)
    return f".ic v({instance}.upper)={edges['high']:.5f} v({instance}.lower)={edges['low']:.5f}"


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
    lines = preamble(f"kimsett band bias operating point, band {code}, vctrl {vctrl:.4f} V", run, ["band_bias"])
    lines += [f"vctrl vctrl 0 {vctrl}"] + band_bias_lines(run, "vctrl", code, bypass)
    lines += ["nicp icp icp 0 0 nmos_rvt l=42n nfin=8"]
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
               options=RUN_OPTIONS, held=False, extra=(), saves=()):
    """Band bias, ring and the eight output buffers at one band and one control voltage.

    probe reads the ring's supply current through a zero-volt source, and divider clocks
    the transistor divider (ratio 8) from phase 0 in place of its gate copy. Without held the
    deck is a start run: it starts from start with uic, releases the ring at 0.1 ns and writes
    every node to start.raw. With held, start holds a running state (see held_start), from
    which the deck's operating point starts with the ring released. extra adds deck lines and
    saves adds vectors to a held run's record.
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
    saved = " ".join([saved, *saves])
    lines += list(extra)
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


def held_start(run, code, vctrl, folder, bypass=False, probe=False, divider=False, options=RUN_OPTIONS):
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
    spice.run(oscillator(run, code, vctrl, start, bypass, stop=FREQUENCY_STOP, held=True), folder, "oscillator")
    wave = spice.read_wrdata(folder / "oscillator.dat")
    return measure.frequency(wave["time"], wave["v(ph0)"], run["vdd"] / 2, SETTLE, FREQUENCY_STOP)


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
    options = RUN_OPTIONS + (" chgtol=1e-16" if divider else "")
    start = held_start(run, code, vctrl, folder, bypass, probe=True, divider=divider, options=options)
    # A 4 ps step that lands inside a divider edge stopped the run at ff 8 ns in, as in the loop
    # decks, so the measured run takes their 2 ps limit.
    measured = (RUN_OPTIONS, 2.0) if divider else (options, 4.0)
    spice.run(oscillator(run, code, vctrl, start, bypass, step_ps=measured[1], probe=True, divider=divider, stop=stop,
                         options=measured[0], held=True), folder, "oscillator")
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


# window codes: the centre moves in steps of vdd/28, the width stays 8 steps
WINDOW_CODES = range(-2, 2)
# the decoded span, which the logic's WINDOW_MIN and WINDOW_MAX must match
WINDOW_MIN = 0
WINDOW_MAX = 0
TOLERANCE = 0.05
BUFFER_OFFSET = 5e-3
SWEEP = (0.1, 0.6, 0.002)


def code_window(vdd, code):
    """Window edges and centre on vctrl for one window code."""
    if code not in WINDOW_CODES:
        raise ValueError(f"window code {code} outside {WINDOW_CODES[0]}..{WINDOW_CODES[-1]}")
    return {"low": (10 + code) * vdd / 28, "mid": (14 + code) * vdd / 28, "high": (18 + code) * vdd / 28}


def leaf_cells(run, names):
    """The cells among names that the bench's netlist lacks, which the deck then includes from circuits/."""
    text = Path(run["netlist"]).read_text().lower()
    return [name for name in names if f".subckt {name} " not in text]


def band_bias_lines(run, vctrl_net, code=16, bypass=False):
    vdd = run["vdd"]
    bits = " ".join(f"th{k}" for k in range(UNITS))
    lines = [f"vslew slew_bypass 0 {vdd if bypass else 0}", f"venable enable 0 {vdd}",
             f"vring vring 0 {0.41 * vdd / 0.7:.4f}"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(thermometer(code))]
    lines += [f"xbias {vctrl_net} {bits} slew_bypass enable vring icp vdd 0 band_bias"]
    return lines


def pump_sweep(run, nodeset=False):
    """Charge pump and idle buffer with vctrl swept by a dc source, in three states: up alone,
    dn alone and both idle. The pump's bias comes from the band bias held at mid-window."""
    vdd = run["vdd"]
    parents = ["band_bias", "charge_pump"] + leaf_cells(run, ["cp_buffer"])
    lines = preamble("kimsett charge pump against vctrl", run, parents)
    lines += [f"vbias_ctrl bias_ctrl 0 {0.5 * vdd:.4f}"] + band_bias_lines(run, "bias_ctrl")
    lines += [f"vctrl vctrl 0 {0.5 * vdd:.4f}",
              f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
              "xcp up upb dn dnb icp vctrl vdd 0 charge_pump"]
    lines += wires(["icp", "up", "upb", "dn", "dnb"])
    if nodeset:
        lines += [bias_nodeset("xbias", vdd)]
    start, stop, step = SWEEP
    sweep = f"dc vctrl {start} {stop} {step}"
    saved = "i(vctrl) v(xcp.idle)"
    states = [("up", vdd, 0, 0, vdd), ("dn", 0, vdd, vdd, 0), ("idle", 0, vdd, 0, vdd)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for name, up, upb, dn, dnb in states:
        lines += [f"alter vup = {up}", f"alter vupb = {upb}", f"alter vdn = {dn}", f"alter vdnb = {dnb}",
                  sweep, f"wrdata pump_{name}.dat {saved}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FINE_GAIN_TOLERANCE = 0.2


def fine_sweep(run, nodeset=False):
    """Band bias alone at band 16 with vctrl swept by a dc source: the band current, and the
    V-to-I tail's drain and saturation voltages."""
    vdd = run["vdd"]
    lines = preamble("kimsett V-to-I against vctrl", run, ["band_bias"])
    lines += [f"vctrl vctrl 0 {0.5 * vdd:.4f}"] + band_bias_lines(run, "vctrl")
    lines += ["nicp icp icp 0 0 nmos_rvt l=42n nfin=8"]
    if nodeset:
        lines += [bias_nodeset("xbias", vdd)]
    saved = ["i(vring)", "v(xbias.vi_foot)", "@n.xbias.nvi_tail[vdssat]"]
    start, stop, step = SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
              f"dc vctrl {start} {stop} {step}", f"wrdata fine.dat {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


COMPARATOR_TAPS = range(6, 23)
COMPARATOR_OVERDRIVE = 5e-3
REFERENCE_PERIOD = 2.5e-9


def comparator_sweep(run):
    """Both window comparators clocked at the reference rate through the clock buffer, with
    their inputs stepped through common modes of vdd/28 steps, each level once with either sign.

    The inputs change while the clock is low, through 1 kohm and 0.2 pF like the window edges.
    Returns the deck text and the list of (common mode, sign) of each cycle.
    """
    vdd = run["vdd"]
    period = REFERENCE_PERIOD
    cycles = [(tap * vdd / 28, sign) for tap in COMPARATOR_TAPS for sign in (1, -1)]
    plus, minus = ["0 0"], ["0 0"]
    for index, (level, sign) in enumerate(cycles):
        start = index * period + 10e-12
        for points, value in ((plus, level + sign * COMPARATOR_OVERDRIVE / 2),
                              (minus, level - sign * COMPARATOR_OVERDRIVE / 2)):
            previous = points[-1].split()[1]
            points += [f"{start:.4e} {previous}", f"{start + 20e-12:.4e} {value:.5f}"]
    stop = (len(cycles) + 0.5) * period
    parents = leaf_cells(run, ["strongarm"])
    lines = preamble("kimsett window comparators against common mode", run, parents,
                     "method=trap rshunt=1e10")
    lines += [f"vclock clock_source 0 pulse(0 {vdd} {period / 2:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
              "rclock clock_source clk 100",
              f"vplus plus_source 0 pwl({' '.join(plus)})", f"vminus minus_source 0 pwl({' '.join(minus)})",
              "rplus plus_source plus 1k", "rminus minus_source minus 1k",
              "cplus plus 0 {0.2p*cap_scale}", "cminus minus 0 {0.2p*cap_scale}",
              "nclkbp clkb clk vdd vdd pmos_rvt l=21n nfin=4", "nclkbn clkb clk 0 0 nmos_rvt l=21n nfin=4",
              "nclkp clkd clkb vdd vdd pmos_rvt l=21n nfin=12", "nclkn clkd clkb 0 0 nmos_rvt l=21n nfin=12",
              "xhigh clkd plus minus high high_n vdd 0 strongarm",
              "xlow clkd minus plus low low_n vdd 0 strongarm"]
    for net in ("high", "high_n", "low", "low_n"):
        lines += [f"n{net}_p {net}_load {net} vdd vdd pmos_rvt l=21n nfin=2",
                  f"n{net}_n {net}_load {net} 0 0 nmos_rvt l=21n nfin=2"]
    lines += wires(["clk", "clkb", "clkd", "plus", "minus", "high", "high_n", "low", "low_n"]
                   + [f"{net}_load" for net in ("high", "high_n", "low", "low_n")])
    saved = "v(clkd) v(high) v(high_n) v(low) v(low_n)"
    # a lone StrongARM started from rest stops with "timestep too small" at a 10 ps limit and runs at 1 ps
    lines += [f".tran 1p {stop:.4e} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {saved}", "run", f"wrdata comparator.dat {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", cycles


def dc_run(deck, folder, name):
    """A dc sweep deck with the band bias, tried plain first and then from typical start values."""
    try:
        spice.run(deck(nodeset=False), folder, name)
    except spice.SpiceError:
        spice.run(deck(nodeset=True), folder, name + "_nodeset")


def swept(path, names):
    """A dc sweep's record, which must hold every point of SWEEP."""
    wave = spice.read_wrdata(path, ["v-sweep"] + names)
    start, stop, step = SWEEP
    expected = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    if wave["v-sweep"].size != expected.size or not np.allclose(wave["v-sweep"], expected, atol=step / 100):
        raise spice.SpiceError(f"{path} holds {wave['v-sweep'].size} points, not the {expected.size} of the sweep")
    return wave


def block_ranges(run):
    """The range of vctrl over which each block works, as {block: (low, high)} in volts.

    pump: up and dn currents within TOLERANCE of their mid-window values. buffer: the idle
    node within BUFFER_OFFSET of vctrl in every state. fine: the band current's gain from
    vctrl within FINE_GAIN_TOLERANCE of its mid-window value, so the two halves of the window
    can differ in gain by at most 1.2/0.8 = 1.5. tail: the V-to-I's tail above its saturation
    voltage. comparator: both comparators decide a COMPARATOR_OVERDRIVE input correctly
    within half a reference period.
    """
    vdd = run["vdd"]
    centre = 0.5 * vdd
    folder = run["folder"] / "ranges"
    ranges = {}

    dc_run(lambda nodeset: pump_sweep(run, nodeset), folder, "pump")
    states = {name: swept(folder / f"pump_{name}.dat", ["i(vctrl)", "v(xcp.idle)"]) for name in ("up", "dn", "idle")}
    vctrl = states["up"]["v-sweep"]
    # ngspice gives a source's current into its positive node, so the up current reads positive
    up = measure.tolerance_range(vctrl, states["up"]["i(vctrl)"], centre, TOLERANCE)
    down = measure.tolerance_range(vctrl, -states["dn"]["i(vctrl)"], centre, TOLERANCE)
    ranges["pump"] = (max(up[0], down[0]), min(up[1], down[1]))
    offset = np.max([np.abs(wave["v(xcp.idle)"] - vctrl) for wave in states.values()], axis=0)
    ranges["buffer"] = measure.supported_range(vctrl, offset <= BUFFER_OFFSET, centre)

    dc_run(lambda nodeset: fine_sweep(run, nodeset), folder, "fine")
    wave = swept(folder / "fine.dat", ["i(vring)", "v(xbias.vi_foot)", "@n.xbias.nvi_tail[vdssat]"])
    vctrl = wave["v-sweep"]
    gain = np.gradient(wave["i(vring)"], vctrl)
    ranges["fine"] = measure.tolerance_range(vctrl, gain, centre, FINE_GAIN_TOLERANCE)
    saturated = wave["v(xbias.vi_foot)"] >= np.abs(wave["@n.xbias.nvi_tail[vdssat]"])
    ranges["tail"] = measure.supported_range(vctrl, saturated, centre)

    deck, cycles = comparator_sweep(run)
    spice.run(deck, folder, "comparator")
    record = folder / "comparator.dat"
    wave = spice.read_wrdata(record, ["v(clkd)", "v(high)", "v(high_n)", "v(low)", "v(low_n)"])
    # the record at a 1 ps step holds about 10 MB, and nothing reads it again
    record.unlink()
    t = wave["time"]
    edges = measure.crossings(t, wave["v(clkd)"], vdd / 2, "rise")
    if edges.size != len(cycles):
        raise spice.SpiceError(f"the comparator run made {edges.size} clock edges, not {len(cycles)}")
    signs = np.array([sign > 0 for _, sign in cycles])
    within = REFERENCE_PERIOD / 2
    right = (measure.resolved(edges, t, wave["v(high)"], wave["v(high_n)"], signs, vdd / 2, within)
             & measure.resolved(edges, t, wave["v(low)"], wave["v(low_n)"], ~signs, vdd / 2, within))
    levels = np.array([level for level, _ in cycles[::2]])
    ranges["comparator"] = measure.supported_range(levels, right[0::2] & right[1::2], centre)
    return ranges
