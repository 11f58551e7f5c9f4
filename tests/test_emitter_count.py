"""Tests of the emitter count record."""

import math
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
sys.path.insert(0, str(PROJECT / "doc" / "records"))

import emitter_count  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PARAMETERS = CASES / "emitter_parameters.csv"
TEMPERATURES = {"typical": 27.0, "slow": -40.0, "fast": 85.0}
SUPPLIES = {"typical": 1.2, "slow": 1.14, "fast": 1.32}
WINDOW = (39.5, 40.5, 20)
TODAY, PAIR_HALVED, ALL_HALVED = emitter_count.CASES


def rows_of(array):
    by_corner = emitter_count.read_parameters(PARAMETERS, TEMPERATURES)
    return {row["corner"]: row for row in emitter_count.evaluate(array, by_corner, SUPPLIES, WINDOW)}


def replica_by_hand(error, resistance):
    """n VT (ln N + ln(1 - error)) / (RE (1 + 1/beta)) at 27 C and beta = 220."""
    junction = 1.018 * BOLTZMANN * 300.15 / CHARGE
    return junction * (math.log(1000 / 128) + math.log(1 - error)) / (resistance * (1 + 1 / 220))


def test_arrays_count_emitters_and_slots():
    for array, emitters, left, area in [(TODAY, 3688, 312, 0), (PAIR_HALVED, 2408, 1592, 38016),
                                        (ALL_HALVED, 1844, 2156, 62370)]:
        row = rows_of(array)["typical"]
        print(f"{array.name}: {row['emitters']} emitters, {row['emitters_left']} left, "
              f"{row['area_saved_um2']:.0f} um2 saved")
        assert row["emitters"] == emitters
        assert row["emitters_left"] == left
        assert row["area_saved_um2"] == pytest.approx(area, abs=0.5)


def test_today_changes_nothing():
    for corner, row in rows_of(TODAY).items():
        print(f"{corner}: {row['extra_supply_ua']:.3g} uA extra, scale {row.get('spread_scale', 1):.6f}")
        assert row["extra_supply_ua"] == pytest.approx(0, abs=1e-9)
        assert row["vbe_shift_mv"] == pytest.approx(0, abs=1e-9)
        assert row["emitter_ohm"] == pytest.approx(650, rel=1e-12)
    typical = rows_of(TODAY)["typical"]
    assert typical["spread_scale"] == pytest.approx(1, rel=1e-12)
    assert typical["lowest_db"] == pytest.approx(39.699, abs=1e-9)
    assert typical["margin_db"] == pytest.approx(0.199, abs=1e-9)


def test_halving_the_pair_doubles_the_replicas_at_the_pair_current():
    # Known answer: the pair keeps 10 I0 (1 - 22/beta) = 5 I1 (1 - 12/beta), PA and PB carry I1 each
    before = replica_by_hand(22 / 220, 650)
    after = 2 * before * (1 - 22 / 220) / (1 - 12 / 220)
    row = rows_of(PAIR_HALVED)["typical"]
    print(f"replica {row['replica_ua']:.4f} uA against {1e6 * after:.4f} uA by hand, "
          f"extra {row['extra_supply_ua']:.4f} uA against {2e6 * (after - before):.4f} uA")
    assert row["replica_ua"] == pytest.approx(1e6 * after, rel=1e-6)
    assert row["extra_supply_ua"] == pytest.approx(2e6 * (after - before), rel=1e-6)
    assert row["extra_power_mw"] == pytest.approx(1.2e3 * 2 * (after - before), rel=1e-6)
    assert row["pair_ma"] == pytest.approx(2e3 * 10 * before * (1 - 22 / 220), rel=1e-6)


def test_halving_the_pair_raises_its_base_resistance_noise_by_root_two():
    # Known answer: 2 x 4kT x 12.1 ohm / 64
    # The bases' 1.8 kohm against the loop's 63 ohm at 10 kHz raises it by 0.1%.
    expected = 1e9 * math.sqrt(2 * 4 * BOLTZMANN * 300.15 * 12.1 / 64)
    today = rows_of(TODAY)["typical"]
    halved = rows_of(ALL_HALVED)["typical"]
    print(f"base resistance {today['base_resistance_nv']:.5f} and {halved['base_resistance_nv']:.5f} nV/rtHz, "
          f"{expected:.5f} by hand")
    assert halved["base_resistance_nv"] == pytest.approx(expected, rel=3e-3)
    assert halved["base_resistance_nv"] / today["base_resistance_nv"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert halved["base_shot_nv"] == pytest.approx(today["base_shot_nv"], rel=1e-9)
    assert halved["noise_10k_nv"] > today["noise_10k_nv"]


def test_doubled_density_raises_the_junction_by_n_vt_ln_2():
    row = rows_of(ALL_HALVED)["slow"]
    expected = 1e3 * 1.018 * BOLTZMANN * 233.15 / CHARGE * math.log(2)
    print(f"VBE shift at the slow corner {row['vbe_shift_mv']:.4f} mV, {expected:.4f} by hand")
    assert row["vbe_shift_mv"] == pytest.approx(expected, rel=1e-9)


def test_halving_every_group_widens_the_spread():
    # Known answer: the four npn13G2 groups' variance doubles, PA against PB keeps its own
    groups = [0.109, 0.054, 0.043]
    mirror = 0.026
    today = sum(sigma ** 2 for sigma in groups) + mirror ** 2
    scale = math.sqrt((2 * sum(sigma ** 2 for sigma in groups) + mirror ** 2) / today)
    row = rows_of(ALL_HALVED)["typical"]
    print(f"scale {row['spread_scale']:.5f} against {scale:.5f}, lowest sample {row['lowest_db']:.4f} dB")
    assert row["spread_scale"] == pytest.approx(scale, rel=1e-9)
    assert row["lowest_db"] == pytest.approx(40.0 - 0.301 * scale, abs=1e-9)
    assert row["highest_db"] == pytest.approx(40.0 + 0.161 * scale, abs=1e-9)
    assert row["margin_db"] == pytest.approx(40.0 - 0.301 * scale - 39.5, abs=1e-9)


def test_halving_the_pair_widens_its_share_and_narrows_the_mirror():
    # Known answer: the pair's variance doubles, PA and PB grow with the replica current
    replica_ratio = 2 * (1 - 22 / 220) / (1 - 12 / 220)
    today = 0.109 ** 2 + 0.054 ** 2 + 0.043 ** 2 + 0.026 ** 2
    scale = math.sqrt((0.109 ** 2 + 2 * 0.054 ** 2 + 0.043 ** 2 + 0.026 ** 2 / replica_ratio) / today)
    row = rows_of(PAIR_HALVED)["typical"]
    print(f"scale {row['spread_scale']:.5f} against {scale:.5f}")
    assert row["spread_scale"] == pytest.approx(scale, rel=1e-6)


def test_redraw_failure_known_answer():
    # Known answer: sigma 0.1316 dB leaves a sample outside 40 +- 0.5 dB with odds of 1.45e-4, 0.29% in 20
    row = rows_of(TODAY)["typical"]
    print(f"sigma {row['sigma_db']:.4f} dB, a new draw fails with odds {row['redraw_failure']:.4%}")
    assert row["sigma_db"] == pytest.approx(math.sqrt(0.109 ** 2 + 0.054 ** 2 + 0.043 ** 2 + 0.026 ** 2), rel=1e-9)
    assert row["redraw_failure"] == pytest.approx(0.0029, rel=0.03)


def test_record_is_written(tmp_path, capsys):
    output = tmp_path / "emitter_count.csv"
    assert emitter_count.main(["--parameters", str(PARAMETERS), "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith("# Generated by doc/records/emitter_count.py")
    assert len([line for line in lines if not line.startswith("#")]) == 1 + 3 * 3
    assert "all halved" in capsys.readouterr().out


def garble(tmp_path, change):
    lines = PARAMETERS.read_text().splitlines()
    path = tmp_path / "parameters.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("beta,")], "lacks beta"),
    (lambda lines: [line.replace("220,", "many,", 1) for line in lines], "not a finite number"),
    (lambda lines: [line.replace("parameter,typical,slow", "parameter,slow,typical") for line in lines], "header"),
    (lambda lines: [line.replace("27,-40", "-40,27") for line in lines], "not at the corner's"),
    (lambda lines: [line.rsplit(",", 1)[0] if line.startswith("load_ohm") else line for line in lines], "fields"),
    (lambda lines: ["{ not a table"], "header"),
])
def test_garbled_parameters_fail(tmp_path, capsys, change, message):
    output = tmp_path / "emitter_count.csv"
    path = garble(tmp_path, change)
    assert emitter_count.main(["--parameters", str(path), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not output.exists()


def test_missing_parameters_fail(tmp_path, capsys):
    output = tmp_path / "emitter_count.csv"
    assert emitter_count.main(["--parameters", str(tmp_path / "absent.csv"), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "cannot read" in error
    assert not output.exists()


def test_missing_limits_fail(tmp_path, capsys):
    assert emitter_count.main(["--parameters", str(PARAMETERS), "--limits", str(tmp_path / "absent.toml"),
                               "--output", str(tmp_path / "emitter_count.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err
