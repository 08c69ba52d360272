import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")


def test_values_grouped_by_row(tmp_path):
    write_values(tmp_path, ["gain,tt fast_range=1,3.99,,extracted", "gain,ss fast_range=1,4.01,,extracted", "noise,ff,170,uV,schematic"])
    table = datasheet.values(tmp_path)
    assert [value for _, value, _, _ in table["gain"]] == [3.99, 4.01]
    assert table["noise"][0][3] == "schematic"


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, ["gain,tt,nan-ish,,extracted"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_the_limit_in_both_orders(order):
    spec = {"min": 3.85, "max": 4.02}
    measured = [("a", 3.90, "", "x"), ("b", 4.015, "", "x"), ("c", 3.95, "", "x")][::order]
    assert datasheet.worst(spec, measured)[0] == "b"
    assert datasheet.worst({"max": 25}, [("a", 4.0, "", "x"), ("b", 10.0, "", "x")][::order])[0] == "b"
    assert datasheet.worst({"min": 62}, [("a", 73.0, "", "x"), ("b", 63.0, "", "x")][::order])[0] == "b"


def test_missed_row_is_reported():
    specs = [{"name": "gain", "about": "Gain", "figure": "ramp.gain", "min": 3.85, "max": 4.02}]
    lines, missing = datasheet.performance_table(specs, {"gain": [("tt", 4.05, "", "extracted")]})
    assert "missed" in lines[-1] and not missing
    lines, missing = datasheet.performance_table(specs, {})
    assert "not measured" in lines[-1] and missing == ["gain"]


def test_spectrum_of_a_clean_record_peaks_at_its_bin():
    count, cycles, gain = 64, 29, 3.98
    vin = 0.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    dither = np.where(np.arange(count) % 3 == 0, 1, -1)
    code = np.clip(np.round((vin - dither * 0.5 / 16) / 0.125), -4, 4)
    residue = gain * (vin - code * 0.125 - dither * 0.5 / 16) + 1e-5 * np.cos(np.arange(count))
    spectrum = datasheet.stage_spectrum({"code": code, "dither": dither, "residue_v": residue}, cycles)
    assert int(np.argmax(spectrum)) == cycles
    assert spectrum[cycles] == pytest.approx(-1.0, abs=0.05)


def test_trace_is_read_and_checked(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("1024 3.9\n2048 3.95\n4096 3.97\n8192 3.99\n")
    samples, estimate = datasheet.read_trace(path)
    assert list(samples) == [1024, 2048, 4096, 8192] and estimate[-1] == 3.99
    path.write_text("2048 3.9\n1024 3.95\n4096 3.97\n8192 3.99\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trace(path)
    path.write_text("1024 3.9\n2048 x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trace(path)


def test_source_names_the_extracted_core_and_the_model():
    measured = [("tt", 1.0, "", "schematic")]
    assert datasheet.source({"figure": "ramp.gain"}, measured) == "extracted core"
    assert datasheet.source({"figure": "thresholds.error_mv"}, measured) == "schematic"
    assert datasheet.source({"figure": "model.sndr_db"}, measured) == "model"
    assert "kT/C" in datasheet.source({"figure": "noise.input_uv"}, measured)


def test_configuration_follows_the_folder_name(tmp_path):
    assert datasheet.configuration(tmp_path / "keivo_hot").name == "keivo_hot.toml"
    assert any(spec["name"] == "residue_linearity" for spec in datasheet.rows(datasheet.configuration(tmp_path / "keivo_hot")))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.configuration(tmp_path / "nokit")
