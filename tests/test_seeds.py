"""Tests of the operating-point seeds."""

import re
import subprocess
import sys
from pathlib import Path

import pytest


PROJECT = Path(__file__).resolve().parents[1]
MAKE_GUESS = PROJECT / "benches" / "make_guess.py"
SEEDS = ["guess_top.spice", "guess_open.spice", "guess_core.spice", "guess_ota.spice", "guess_macro.spice"]
EXTRACTED = PROJECT / "build" / "extracted" / "wa_core.spice"
EXTRACTED_OTA = PROJECT / "build" / "extracted" / "wa_ota.spice"
EXTRACTED_MACRO = PROJECT / "build" / "extracted" / "wakeamp.spice"
CORE_PATHS = {"guess_top.spice": "xdut.xopen.xcore.", "guess_open.spice": "xdut.xcore.",
              "guess_core.spice": "xdut.xcore."}
DRAWN_PATHS = {"guess_top.spice": {"xdut.xopen.xcore.": "wa_core", "xdut.xopen.xota.": "wa_ota"},
               "guess_open.spice": {"xdut.xcore.": "wa_core", "xdut.xota.": "wa_ota"},
               "guess_core.spice": {"xdut.xcore.": "wa_core"},
               "guess_ota.spice": {"xdut.": "wa_ota"}}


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
    for net in ["pgate", "inp", "inn", "cp", "cn", "xdut.xcore.bias", "xdut.xcore.wide", "xdut.xcore.emitter_wide", "xdut.xcore.kick"]:
        print("looking for", net)
        assert f".nodeset v({net})=" in text
        assert f"let guess = v({net})[last]" in text
    assert "xdut.xopen" not in text


def run_make_guess(folder, extracted):
    command = [sys.executable, str(MAKE_GUESS), "--out", str(folder), "--extracted", str(extracted)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="")
    return result


def guarded_lines(text):
    """Lines between the seeded guard and its end."""
    return text.split(".if (seeded == 1)\n", 1)[1].split(".endif\n", 1)[0].splitlines()


def test_ota_seed_names_the_bench_nets_and_the_inner_nets(fresh_seeds):
    text = (fresh_seeds / "guess_ota.spice").read_text()
    for net in ["sum_p", "sum_n", "cp", "cn", "drive_p", "drive_n", "outp", "outn", "ib_ota",
                "xdut.fold_p", "xdut.fold_n", "xdut.stage1_p", "xdut.miller_n", "xdut.sense_dump"]:
        print("looking for", net)
        assert f".nodeset v({net})=" in text
        assert f"let guess = v({net})[last]" in text
    assert "xdut.xota" not in text
    assert ".t)=0" not in text


@pytest.mark.parametrize("name, from_zero", [("guess_top.spice", True), ("guess_open.spice", True),
                                             ("guess_core.spice", False), ("guess_ota.spice", True),
                                             ("guess_macro.spice", True)])
def test_seed_starts_the_drawn_ota_from_zero(fresh_seeds, name, from_zero):
    text = (fresh_seeds / name).read_text()
    print(name, "starts from zero" if from_zero else "starts from its operating point")
    assert ("tran 0.1u 100u 0 0.2u uic\n" in text) == from_zero
    assert ("tran 0.1u 100u 0 0.2u\n" in text) != from_zero


def extracted_nets(path):
    """Ports and device nets of an extracted netlist."""
    lines = path.read_text().splitlines()
    ports = next(line for line in lines if line.lower().startswith(".subckt")).split()[2:]
    nets = set(ports)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "XCR":
            nets.update(words[1:-1] if words[0][0] == "X" else words[1:3])
    return nets


@pytest.mark.parametrize("name", SEEDS[:-1])
def test_seed_names_only_nets_of_the_extracted_cells(name):
    nets = {"wa_core": extracted_nets(EXTRACTED), "wa_ota": extracted_nets(EXTRACTED_OTA)}
    print(f"{len(nets['wa_core'])} nets in {EXTRACTED}, {len(nets['wa_ota'])} in {EXTRACTED_OTA}")
    assert {"fold_p", "stage1_n", "miller_p", "sense_dump"} <= nets["wa_ota"]
    seeded = re.findall(r"^\.nodeset v\((\S+?)\)=\{guess\d+\}$", (PROJECT / "benches" / name).read_text(), re.M)
    checked = 0
    for net in seeded:
        for prefix, cell in DRAWN_PATHS[name].items():
            inner = net[len(prefix):]
            if net.startswith(prefix) and "." not in inner:
                assert inner in nets[cell], f"{name} seeds {net}, which the extracted {cell} lacks"
                checked += 1
    print(f"{name}: {checked} of {len(seeded)} seeded nets lie inside a drawn cell")
    assert checked > 0


def test_seed_fails_on_an_unlabelled_net_of_the_ota(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "wa_core.spice").write_text(EXTRACTED.read_text())
    text = EXTRACTED_OTA.read_text().replace(" miller_p ", " a_100_200# ")
    (tmp_path / "extracted" / "wa_ota.spice").write_text(text)
    result = run_make_guess(tmp_path / "seeds", tmp_path / "extracted")
    assert result.returncode != 0
    assert "lacks the net miller_p" in result.stderr


def test_seed_fails_without_the_extracted_ota(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "wa_core.spice").write_text(EXTRACTED.read_text())
    result = run_make_guess(tmp_path / "seeds", tmp_path / "extracted")
    assert result.returncode != 0
    assert "wa_ota.spice is missing" in result.stderr


@pytest.mark.parametrize("name", CORE_PATHS)
def test_seed_holds_every_npn13g2_of_schematic_and_layout_at_zero(fresh_seeds, name):
    extracted = re.findall(r"^(X\S+) .* npn13g2 ", EXTRACTED.read_text(), re.M | re.I)
    print(f"{len(extracted)} npn13g2 in {EXTRACTED}")
    assert len(extracted) > 100

    # Split the guarded thermal seeds into the extracted and the schematic sets
    core = CORE_PATHS[name]
    thermal = [line for line in guarded_lines((fresh_seeds / name).read_text()) if ".t)=" in line]
    drawn = {f".nodeset v({core}{instance.lower()}.t)=0" for instance in extracted}
    schematic = [line for line in thermal if line not in drawn]
    print(f"{name}: {len(thermal)} thermal seeds, {len(schematic)} of the schematic")
    assert drawn <= set(thermal)
    assert len(schematic) == len(extracted)
    assert f".nodeset v({core}xpair_p1.x1.xq1.t)=0" in schematic
    assert f".nodeset v({core}xwide_q4.t)=0" in schematic
    assert all(re.fullmatch(rf"\.nodeset v\({re.escape(core)}x\w+(\.x\d\.xq\d)?\.t\)=0", line)
               for line in schematic)


def test_seed_fails_without_the_extracted_core(tmp_path):
    result = run_make_guess(tmp_path / "seeds", tmp_path / "absent")
    assert result.returncode != 0
    assert "wa_core.spice is missing" in result.stderr
    assert not (tmp_path / "seeds" / "guess_core.spice").exists()


@pytest.mark.parametrize("text, phrase", [
    ("* wa_core, cut short\n.subckt wa_core vdd vss inp inn\nX0 vdd vss vss rsil l=1u w=1u\n", "no subcircuit"),
    (".subckt wa_core vdd vss inp inn\nX0 vdd vss vss rsil l=1u w=1u\n.ends wa_core\n", "holds no npn13g2"),
])
def test_seed_fails_on_a_garbled_extracted_core(tmp_path, text, phrase):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "wa_core.spice").write_text(text)
    result = run_make_guess(tmp_path / "seeds", tmp_path / "extracted")
    assert result.returncode != 0
    assert phrase in result.stderr


def copy_extracted(folder, macro_text=None):
    """Copy the extracted blocks into a folder, with the macro's netlist given or copied."""
    folder.mkdir()
    for path in (EXTRACTED, EXTRACTED_OTA, EXTRACTED_MACRO):
        (folder / path.name).write_text(path.read_text())
    if macro_text is not None:
        (folder / EXTRACTED_MACRO.name).write_text(macro_text)


def test_macro_seed_names_the_flat_nets_and_every_npn13g2(fresh_seeds):
    text = (fresh_seeds / "guess_macro.spice").read_text()
    nets = extracted_nets(EXTRACTED_MACRO)
    seeded = re.findall(r"^\.nodeset v\((\S+?)\)=\{guess\d+\}$", text, re.M)
    print(f"{len(seeded)} nets seeded, {len(nets)} nets in {EXTRACTED_MACRO}")
    for net in ["inp", "outn", "xbench.xdut.pgate", "xbench.xdut.xopen_sum_p", "xbench.xdut.xopen_xcore_bias",
                "xbench.xdut.xopen_xota_miller_n", "xbench.xdut.xopen_xbias_gate_p"]:
        print("looking for", net)
        assert net in seeded
        assert f"let guess = v({net})[last]" in text
    assert all(net[len("xbench.xdut."):] in nets for net in seeded if net.startswith("xbench.xdut."))
    assert not any("xopen." in net for net in seeded)
    extracted = re.findall(r"^(X\S+) .* npn13g2 ", EXTRACTED_MACRO.read_text(), re.M | re.I)
    thermal = [line for line in guarded_lines(text) if ".t)=" in line]
    print(f"{len(thermal)} thermal seeds against {len(extracted)} npn13g2 in the flat netlist")
    assert len(extracted) > 100
    assert thermal == [f".nodeset v(xbench.xdut.{name.lower()}.t)=0" for name in extracted]


def test_macro_seed_leaves_out_only_the_merged_joints(tmp_path):
    copy_extracted(tmp_path / "extracted")
    result = run_make_guess(tmp_path / "seeds", tmp_path / "extracted")
    assert result.returncode == 0
    assert "leaving out 6 joints that LVS merges" in result.stderr
    text = (tmp_path / "seeds" / "guess_macro.spice").read_text()
    assert "unit_tap1" not in text and "wide_tap3" not in text


def test_macro_seed_fails_on_an_unlabelled_net_of_the_macro(tmp_path):
    text = EXTRACTED_MACRO.read_text().replace(" xopen_xota_miller_p ", " net_1_2_3 ")
    copy_extracted(tmp_path / "extracted", text)
    result = run_make_guess(tmp_path / "seeds", tmp_path / "extracted")
    assert result.returncode != 0
    assert "lacks the nets xopen_xota_miller_p" in result.stderr


@pytest.mark.parametrize("text, phrase", [
    (None, "wakeamp.spice is missing"),
    ("* wakeamp, cut short\n.subckt wakeamp vdd vss en inp inn outp outn\n", "no subcircuit"),
])
def test_macro_seed_fails_without_a_readable_macro(tmp_path, text, phrase):
    copy_extracted(tmp_path / "extracted")
    if text is None:
        (tmp_path / "extracted" / EXTRACTED_MACRO.name).unlink()
    else:
        (tmp_path / "extracted" / EXTRACTED_MACRO.name).write_text(text)
    result = run_make_guess(tmp_path / "seeds", tmp_path / "extracted")
    assert result.returncode != 0
    assert phrase in result.stderr
