from pathlib import Path

import numpy as np
import pytest

from kimsett import model_params

CASES = Path(__file__).parent / "cases"
STEP_FILE = CASES / "model_step_round.txt"


def edited(tmp_path, change):
    lines = [line for line in STEP_FILE.read_text().splitlines()]
    path = tmp_path / "step.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_step_file_reads_and_writes_back(tmp_path):
    values = model_params.read_step(STEP_FILE)
    assert values["step_band"][0] == 16
    assert values["step_frequency_hz"][1] == 3.16e9
    copy = tmp_path / "copy.txt"
    model_params.write_step(copy, values, "copy for a test")
    again = model_params.read_step(copy)
    for name in model_params.STEP_NAMES:
        assert np.allclose(again[name], values[name], rtol=1e-8)


def test_step_set_and_full_set_refuse_each_other():
    with pytest.raises(model_params.ParameterError):
        model_params.read(STEP_FILE)
    with pytest.raises(model_params.ParameterError):
        model_params.read_step(CASES / "model_round.txt")


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("step_band")],
    lambda lines: lines + ["step_band 17"],
    lambda lines: [line.replace("step_band 16", "step_band 16.5") for line in lines],
    lambda lines: [line.replace("3.16e9", "3.0e9") for line in lines],
    lambda lines: [line.replace("3.16e9", "nan") for line in lines],
    lambda lines: [line.replace("step_vctrl_v 0.2 0.3 0.4 0.5", "step_vctrl_v 0.2 0.3 0.4") for line in lines],
    lambda lines: lines + ["shape_vctrl_v 0.1 0.2"],
    lambda lines: [line.replace("vctrl_span_v -0.03 0.73", "vctrl_span_v -0.05 0.73") for line in lines],
])
def test_bad_step_files_fail(tmp_path, change):
    with pytest.raises(model_params.ParameterError):
        model_params.read_step(edited(tmp_path, change))


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(model_params.ParameterError):
        model_params.read_step(tmp_path / "none.txt")


def test_write_step_refuses_an_incomplete_set(tmp_path):
    values = model_params.read_step(STEP_FILE)
    del values["dead_zone_s"]
    with pytest.raises(model_params.ParameterError):
        model_params.write_step(tmp_path / "step.txt", values, "incomplete")


def test_model_reader_knows_the_step_set():
    text = (Path(__file__).parent.parent / "model" / "kimsett_model_pkg.sv").read_text()
    step_list = text.split("string step_names[STEP_NAMES] = '{")[1].split("};")[0]
    assert sorted(part.strip().strip('"') for part in step_list.split(",")) == sorted(model_params.STEP_NAMES)
