"""Tests of the operating-point seeds."""

import subprocess
import sys
from pathlib import Path

import pytest


PROJECT = Path(__file__).resolve().parents[1]
MAKE_GUESS = PROJECT / "benches" / "make_guess.py"
SEEDS = ["guess_top.spice", "guess_open.spice", "guess_core.spice"]


@pytest.fixture(scope="module")
def fresh_seeds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seeds")
    print("regenerating the seeds into", folder)
    result = subprocess.run([sys.executable, str(MAKE_GUESS), "--out", str(folder)],
                            cwd=PROJECT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="")
    assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("name", SEEDS)
def test_committed_seed_follows_the_cells(fresh_seeds, name):
    print("comparing", name, "with the committed file")
    fresh = (fresh_seeds / name).read_text()
    committed = (PROJECT / "benches" / name).read_text()
    assert fresh == committed, f"benches/{name} is stale; run python3 benches/make_guess.py"


def test_core_seed_names_the_bench_nets_and_the_inner_nets(fresh_seeds):
    text = (fresh_seeds / "guess_core.spice").read_text()
    for net in ["pgate", "inp", "inn", "cp", "cn", "xdut.bias", "xdut.wide", "xdut.emitter_wide", "xdut.kick"]:
        print("looking for", net)
        assert f".nodeset v({net})=" in text
        assert f"let guess = v({net})[last]" in text
    assert "xdut.xopen" not in text
