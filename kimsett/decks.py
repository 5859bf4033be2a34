"""Deck text shared by the ring and loop benches."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BANDS = 32
UNITS = BANDS - 1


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


def preamble(title, run, parents):
    lines = [f"* {title}",
             f".include {run['header']}",
             f".include {run['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / name}.sp" for name in parents]
    lines += [f".param wire_cap={wire_cap()}",
              ".options method=trap",
              f"vsupply vdd 0 {run['vdd']}"]
    return lines


def wires(nets):
    return [f"cw_{net.replace('.', '_')} {net} 0 {{wire_cap}}" for net in nets]


def oscillator(run, code, vctrl, stop_ns=6.0, step_ps=4.0):
    """Band bias, ring and the eight output buffers at one band and one control voltage."""
    vdd = run["vdd"]
    phases = " ".join(f"p{k}" for k in range(8))
    bits = " ".join(f"th{k}" for k in range(UNITS))
    lines = preamble(f"kimsett oscillator, band {code}, vctrl {vctrl:.4f} V", run, ["band_bias"])
    lines += [f"vctrl vctrl 0 {vctrl}",
              "vslew slew_bypass 0 0",
              f"venable enable 0 {vdd}",
              f"vrelease release 0 pwl(0 0 100p 0 120p {vdd})"]
    lines += [f"vth{k} th{k} 0 {vdd * level}" for k, level in enumerate(thermometer(code))]
    lines += [f"xbias vctrl {bits} slew_bypass enable vring icp vdd 0 band_bias",
              "nicp icp icp 0 0 nmos_rvt l=42n nfin=8",
              f"xring vring release {phases} vdd 0 ring"]
    for k in range(8):
        lines += [f"xbuffer{k} p{k} ph{k} aux{k} vdd 0 output_buffer", f"cload{k} ph{k} 0 10f"]
    lines += wires(["vring", "icp"] + [f"p{k}" for k in range(8)] + [f"aux{k}" for k in range(8)])
    lines += [f".tran 1p {stop_ns}n 0 {step_ps}p",
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              "run",
              "wrdata oscillator.dat v(ph0)",
              "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
