import math
import os
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from kimsett import measure, spice

CASES = Path(__file__).parent / "cases"
CORNER = Path(__file__).resolve().parents[1] / "benches" / "corners" / "tt.inc"

RC_DECK = """rc step
vdd vdd 0 0.7
rload vdd 0 7k
vin in 0 pulse(0 0.7 0 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.options method=trap
.tran 1p 3n
.meas tran v_one find v(out) at=1n
.meas tran t_half when v(out)=0.35 rise=1
{extra}
.end
"""

WRDATA_CONTROL = """.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.dat v(out) i(vdd)
quit
.endc"""


def test_rc_measures(tmp_path):
    log, cpu_seconds = spice.run(RC_DECK.format(extra=""), tmp_path, "rc")
    values = spice.parse_measures(log, ["v_one", "t_half"])
    assert values["v_one"] == pytest.approx(0.7 * (1 - math.exp(-1)), rel=1e-3)
    assert values["t_half"] == pytest.approx(1e-9 * math.log(2), rel=1e-3)
    assert 0 < cpu_seconds < 30
    assert (tmp_path / "rc.sp").is_file() and (tmp_path / "rc.log").read_text() == log
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set numdgt=14", "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"]


def test_failed_measure_raises(tmp_path):
    deck = RC_DECK.format(extra=".meas tran t_never when v(out)=0.9 rise=1")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(deck, tmp_path, "rc")
    log = (tmp_path / "rc.log").read_text()
    with pytest.raises(spice.SpiceError, match="t_never"):
        spice.parse_measures(log)


def test_missing_measure_raises(tmp_path):
    log, _ = spice.run(RC_DECK.format(extra=""), tmp_path, "rc")
    with pytest.raises(spice.SpiceError, match="v_two"):
        spice.parse_measures(log, ["v_one", "v_two"])


def test_wrdata_round_trip_and_supply_sign(tmp_path):
    spice.run(RC_DECK.format(extra=WRDATA_CONTROL), tmp_path, "rc")
    data = spice.read_wrdata(tmp_path / "rc.dat", ["time", "v(out)", "i(vdd)"])
    t = data["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(3e-9)
    assert np.interp(1e-9, t, data["v(out)"]) == pytest.approx(0.7 * (1 - math.exp(-1)), rel=1e-3)

    # 0.7 V on 7 kohm: ngspice reads -100 uA into the source's + terminal
    np.testing.assert_allclose(data["i(vdd)"], -1e-4, rtol=1e-9)
    assert measure.average_power(t, data["i(vdd)"], 0.7, 0.5e-9, 2.5e-9) == pytest.approx(70e-6)


def test_deck_from_file(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text(RC_DECK.format(extra=""))
    log, _ = spice.run(source, tmp_path / "run", "copy")
    assert "v_one" in spice.parse_measures(log)
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.run(tmp_path / "absent.sp", tmp_path, "absent")


def test_nonzero_exit_raises(tmp_path):
    deck = RC_DECK.format(extra="x1 out in nokit_cell")
    with pytest.raises(spice.SpiceError, match="exited with code"):
        spice.run(deck, tmp_path, "bad")


def test_timestep_abort_with_exit_zero_raises(tmp_path):
    # tolerances far too tight make the kit's inverters abort at the first
    # edge, and ngspice still exits 0 because the run came from .control
    deck = f"""timestep abort
.include {CORNER}
.options method=trap reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25 itl4=3
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 50p 0.001p 0.001p 230p 500p)
Nn1 mid in 0 0 nmos_rvt l=21n nfin=3
Np1 mid in vdd vdd pmos_rvt l=21n nfin=3
Nn2 out mid 0 0 nmos_rvt l=21n nfin=3
Np2 out mid vdd vdd pmos_rvt l=21n nfin=3
.tran 1p 1n
.control
run
quit
.endc
.end
"""
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run(deck, tmp_path, "abort")


def test_control_error_with_exit_zero_raises(tmp_path):
    control = WRDATA_CONTROL.replace("v(out) i(vdd)", "v(nowhere)")
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(RC_DECK.format(extra=control), tmp_path, "vector")


def test_ignored_device_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ignored"):
        spice.run(RC_DECK.format(extra="r2 out"), tmp_path, "dropped")


def test_control_run_without_quit_is_refused(tmp_path):
    control = WRDATA_CONTROL.replace("quit\n", "")
    with pytest.raises(spice.SpiceError, match="second time"):
        spice.run(RC_DECK.format(extra=control), tmp_path, "twice")
    assert not (tmp_path / "twice.log").exists()


def test_paused_transient_runs_to_its_stop(tmp_path):
    control = WRDATA_CONTROL.replace("run\n", "stop when v(out) > 0.35\nrun\ndelete all\n"
                                     "stop when time > 2n\nresume\n")
    deck = "\n".join(line for line in RC_DECK.format(extra=control).splitlines() if not line.startswith(".meas"))
    spice.run(deck, tmp_path, "paused")
    wave = spice.read_wrdata(tmp_path / "rc.dat")
    assert 2e-9 <= wave["time"][-1] < 2.1e-9


def test_check_log_takes_pauses_only_when_asked():
    log = "Circuit: rc step\ndoAnalyses: pause requested\nsimulation interrupted\n"
    spice.check_log(log, transient=True, paused=True)
    with pytest.raises(spice.SpiceError, match="pause requested"):
        spice.check_log(log, transient=True)
    aborted = log + "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-23: cause unrecorded.\n"
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.check_log(aborted, transient=True, paused=True)


def test_check_log_needs_transient_rows():
    log = "Circuit: rc step\n\nTotal analysis time (seconds) = 0.01\n"
    spice.check_log(log)
    with pytest.raises(spice.SpiceError, match="data rows"):
        spice.check_log(log, transient=True)


def test_parse_measures_reads_only_measures():
    log = "\n".join([
        "Circuit: static phase error bench",
        "tpd                 =  1.338653e-11 targ=  7.338653e-11 trig=  6.000000e-11",
        "ivdd                =  -3.225628e-06 from=  5.000000e-10 to=  1.500500e-09",
        "vmax = 5.107592e-01",
        "Stack = 0 bytes.",
        "Total analysis time (seconds) = 0.113053",
    ])
    spice.check_log(log)
    assert spice.parse_measures(log) == {"tpd": 1.338653e-11, "ivdd": -3.225628e-06}
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse_measures("vbad                =  nan")


def test_read_wrdata_rejects_bad_files(tmp_path):
    with pytest.raises(spice.SpiceError, match="under 3 names"):
        spice.read_wrdata(CASES / "ragged.dat")
    with pytest.raises(spice.SpiceError, match="not numeric"):
        spice.read_wrdata(CASES / "garbled.dat")
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.read_wrdata(tmp_path / "absent.dat")

    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.read_wrdata(empty)

    header_only = tmp_path / "header.dat"
    header_only.write_text(" time v(out)\n")
    with pytest.raises(spice.SpiceError, match="no data"):
        spice.read_wrdata(header_only)

    paired = tmp_path / "paired.dat"
    paired.write_text(" time v(a) time v(b)\n 0 0 0 0\n")
    with pytest.raises(spice.SpiceError, match="wr_singlescale"):
        spice.read_wrdata(paired)

    good = tmp_path / "good.dat"
    good.write_text(" time v(out)\n 0 0\n 1e-12 1e-3\n")
    assert spice.read_wrdata(good)["v(out)"].tolist() == [0, 1e-3]
    with pytest.raises(spice.SpiceError, match="lacks v\\(vctrl\\)"):
        spice.read_wrdata(good, ["time", "v(vctrl)"])


RAW_CONTROL = """.control
set filetype=ascii
save all
run
write rc.raw
quit
.endc"""


def test_raw_last_point_of_an_rc_step(tmp_path):
    # the RC step (1 kohm, 1 pF, 7 kohm across the supply only) is 0.7*(1 - exp(-3)) at 3 ns
    spice.run(RC_DECK.format(extra=RAW_CONTROL), tmp_path, "rc")
    wave = spice.read_raw(tmp_path / "rc.raw", ["v(out)"])
    last = {name: values[-1] for name, values in wave.items()}
    assert wave["time"][0] == 0
    assert last["time"] == pytest.approx(3e-9, rel=1e-6)
    assert last["v(out)"] == pytest.approx(0.7 * (1 - math.exp(-3)), rel=2e-3)
    assert last["v(in)"] == pytest.approx(0.7, rel=1e-6)
    # the supply feeds 0.1 mA into the 7 kohm load, so its branch current is negative
    assert last["i(vdd)"] == pytest.approx(-0.1e-3, rel=1e-3)


def test_raw_reader_rejects_bad_files(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.read_raw(tmp_path / "absent.raw")
    good = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t0.1\n 1\t1e-12\n\t0.2\n")
    path = tmp_path / "good.raw"
    path.write_text(good)
    wave = spice.read_raw(path)
    assert wave["time"].tolist() == [0, 1e-12] and wave["v(a)"].tolist() == [0.1, 0.2]
    with pytest.raises(spice.SpiceError, match="lacks v\\(b\\)"):
        spice.read_raw(path, ["v(a)", "v(b)"])
    cases = {"short.raw": (good.replace("\t0.2\n", ""), "holds 5 fields"),
             "binary.raw": (good.replace("Values:", "Binary:"), "not an ASCII raw file"),
             "complex.raw": (good.replace("Flags: real", "Flags: complex"), "not real vectors"),
             "garbled.raw": (good.replace("\t0.2\n", "\tabc\n"), "not numeric"),
             "numbering.raw": (good.replace(" 1\t1e-12", " 2\t1e-12"), "not numbered 0 to 1"),
             "count.raw": (good.replace("No. Points: 2", "No. Points: two"), "no vector count"),
             "repeated.raw": (good.replace("v(a)", "time"), "repeats a vector name")}
    for name, (text, message) in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(spice.SpiceError, match=message):
            spice.read_raw(path)


def test_check_log_fails_an_initial_condition_on_a_missing_node():
    log = ("Circuit: held start\nWarning : IC on non-existent node - n.x1.mn1#di, ignored\n"
           "No. of Data Rows : 10\n")
    with pytest.raises(spice.SpiceError, match="non-existent node"):
        spice.check_log(log, transient=True)
    spice.check_log(log.replace("Warning : IC on non-existent node - n.x1.mn1#di, ignored\n", ""), transient=True)


def test_check_log_fails_logic_that_did_not_load():
    line = "mismatched XSPICE/co-simulator input counts: 12/0\n"
    log = "Circuit: settling run\n" + line + "No. of Data Rows : 10\n"
    with pytest.raises(spice.SpiceError, match="co-simulator"):
        spice.check_log(log, transient=True)
    spice.check_log(log.replace(line, ""), transient=True)


def assert_slot_free(folder, count):
    held = spice.try_slot(folder, count)
    assert held is not None
    held.close()


def test_slots_are_shared_up_to_their_count(tmp_path):
    with spice.slot(tmp_path, 2) as first, spice.slot(tmp_path, 2) as second:
        assert Path(first.name).name != Path(second.name).name
        assert spice.try_slot(tmp_path, 2) is None
    assert_slot_free(tmp_path, 2)


def test_slot_is_freed_when_its_holder_fails(tmp_path):
    with pytest.raises(RuntimeError):
        with spice.slot(tmp_path, 1):
            raise RuntimeError("run failed")
    assert_slot_free(tmp_path, 1)


def test_slot_pool_without_slots_is_refused(tmp_path):
    with pytest.raises(ValueError):
        with spice.slot(tmp_path, 0):
            pass


def watched(tmp_path, script):
    log_path = tmp_path / "run.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["sh", "-c", script], stdout=log, stderr=subprocess.STDOUT)
        started = time.monotonic()
        status, _ = spice.wait_watching(process, log_path)
    return os.waitstatus_to_exitcode(status), time.monotonic() - started


def test_a_logic_load_fault_stops_the_run_at_once(tmp_path):
    code, elapsed = watched(tmp_path, "echo 'kimsett_ctrl_cosim.vvp: Program not runnable, 81 errors.'; sleep 30")
    assert code != 0 and elapsed < 10


def test_a_run_without_a_load_fault_ends_by_itself(tmp_path):
    code, elapsed = watched(tmp_path, "echo 'Reference value : 1e-09'; sleep 0.3; exit 3")
    assert code == 3 and elapsed < 10
