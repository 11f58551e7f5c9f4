"""Tests of the HD3 record collector."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest


PROJECT = Path(__file__).resolve().parents[1]
COLLECT = PROJECT / "doc" / "records" / "collect_hd3.py"
CASES = PROJECT / "tests" / "cases"
VALUES = CASES / "hd3_values.csv"
RECORD = CASES / "hd3_record.csv"
POINTS = ["--corners", "slow,typical", "--emf-peaks", "0.1m,1m"]


def run_collect(values, out, *arguments):
    command = [sys.executable, str(COLLECT), "--values", str(values), "--out", str(out),
               "--command", "make test", "--netlist", "test case", *arguments]
    print("running", " ".join(command[2:]))
    result = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="")
    return result


def assert_fails(result, out, phrase):
    assert result.returncode != 0
    assert "error" in result.stderr
    assert phrase in result.stderr
    assert not out.exists()


def garbled(tmp_path, old, new):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_known_values_give_the_known_table(tmp_path):
    out = tmp_path / "record.csv"
    result = run_collect(VALUES, out, *POINTS)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == RECORD.read_text()


def test_spice_suffixes_scale_the_emf():
    specification = importlib.util.spec_from_file_location("collect_hd3", COLLECT)
    collect = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(collect)
    print("reading 0.3m, 300u, 3e-4 and 1meg")
    assert collect.spice_number("0.3m") == pytest.approx(3e-4)
    assert collect.spice_number("300u") == pytest.approx(3e-4)
    assert collect.spice_number("3e-4") == pytest.approx(3e-4)
    assert collect.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(collect.RecordError):
        collect.spice_number("0.3mV")


def test_point_written_in_another_unit_is_found(tmp_path):
    out = tmp_path / "record.csv"
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("emf_peak=0.1m", "emf_peak=100u"))
    result = run_collect(values, out, *POINTS)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == RECORD.read_text()


def test_missing_file_fails(tmp_path):
    out = tmp_path / "record.csv"
    assert_fails(run_collect(tmp_path / "absent.csv", out, *POINTS), out, "does not exist")


def test_empty_file_fails(tmp_path):
    out = tmp_path / "record.csv"
    values = tmp_path / "values.csv"
    values.write_text("")
    assert_fails(run_collect(values, out, *POINTS), out, "header")


def test_missing_corner_fails(tmp_path):
    out = tmp_path / "record.csv"
    result = run_collect(VALUES, out, "--corners", "slow,typical,fast", "--emf-peaks", "0.1m,1m")
    assert_fails(result, out, "no figures for fast")


def test_missing_amplitude_fails(tmp_path):
    out = tmp_path / "record.csv"
    result = run_collect(VALUES, out, "--corners", "slow,typical", "--emf-peaks", "0.1m,0.3m,1m")
    assert_fails(result, out, "emf_peak=0.0003")


def test_missing_figure_fails(tmp_path):
    out = tmp_path / "record.csv"
    values = garbled(tmp_path, "hd3_collector,slow emf_peak=1m,-91.5,dBc,schematic\n", "")
    assert_fails(run_collect(values, out, *POINTS), out, "lacks hd3_collector_dbc")


@pytest.mark.parametrize("old, new, phrase", [
    ("row,where,value", "row,place,value", "header"),
    ("-87.6842", "none", "not a number"),
    ("-87.6842", "nan", "holds nan"),
    ("slow emf_peak=1m,-71.5", "slow emf_peak=1x,-71.5", "not a number"),
    ("-87.6842,dBc,", "-87.6842,", "fields"),
    ("typical emf_peak=1m,-87.6842", "typical vdd=1.2,-87.6842", "cannot read the point"),
    ("100.058,mV", "100.058,V", "not mV"),
    ("hd3_output,slow emf_peak=1m", "hd3_output,slow emf_peak=0.1m", "repeats hd3_output"),
])
def test_garbled_values_fail(tmp_path, old, new, phrase):
    out = tmp_path / "record.csv"
    assert_fails(run_collect(garbled(tmp_path, old, new), out, *POINTS), out, phrase)
