"""Tests of the vss grid's resistance."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "layout"))

import vss_grid  # noqa: E402

CORNER = dict(vss_grid.FAST, temperature_c=85.0, delta_vbe_mv=64.61)
THERMAL = 1.380649e-23 * 358.15 / 1.602176634e-19


def write_stripe(path, pins=(1,)):
    """A TopMetal2 stripe with vss pins and a TopMetal1 pad under its head, joined by four cuts."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stripe")
    top.shapes(layout.layer(134, 0)).insert(db.DBox(0, 0, 10, 100))
    for y in pins:
        top.shapes(layout.layer(134, 25)).insert(db.DText("vss", 5, y))
    top.shapes(layout.layer(126, 0)).insert(db.DBox(0, 89, 10, 94))
    for x in (2, 4, 6, 8):
        top.shapes(layout.layer(133, 0)).insert(db.DBox(x - 0.45, 91.05, x + 0.45, 91.95))
    layout.write(str(path))


def drop_of(path, name):
    layout = vss_grid.Layout(str(path))
    grid = vss_grid.Grid(layout, "vss")
    pins = grid.at("TopMetal2", [(x, y) for text, x, y in layout.labels if text == "vss"])
    pins = [node for node in pins if node is not None]
    head = grid.at("TopMetal1", [5000, 91500])[0]
    return grid.solve(vss_grid.RESISTANCE[name], {head: 1e-3}, pins)[head]


def test_stripe_gives_its_squares_and_cuts(tmp_path):
    # Known answer: 90.5 um of a 10 um stripe above the pin and four cuts of TopVia2
    write_stripe(tmp_path / "stripe.gds")
    for name, sheet, cut in [("typical", 0.011, 1.1), ("high", 0.015, 2.2)]:
        expected = 1e-3 * (sheet * 90.5 / 10 + cut / 4)
        drop = drop_of(tmp_path / "stripe.gds", name)
        print(f"{name}: {1e3 * drop:.5f} mV against {1e3 * expected:.5f} mV by hand")
        assert drop == pytest.approx(expected, rel=1e-9)


def test_stripe_with_a_pin_at_each_end_splits_the_current(tmp_path):
    # Known answer: 90.5 um below the head in parallel with 7.5 um above it, then the four cuts
    write_stripe(tmp_path / "stripe.gds", pins=(1, 99))
    for name, sheet, cut in [("typical", 0.011, 1.1), ("high", 0.015, 2.2)]:
        expected = 1e-3 * (sheet * 90.5 * 7.5 / 98 / 10 + cut / 4)
        drop = drop_of(tmp_path / "stripe.gds", name)
        print(f"{name}: {1e3 * drop:.5f} mV against {1e3 * expected:.5f} mV by hand")
        assert drop == pytest.approx(expected, rel=1e-9)


def test_current_that_reaches_no_pin_fails(tmp_path):
    write_stripe(tmp_path / "stripe.gds")
    layout = vss_grid.Layout(str(tmp_path / "stripe.gds"))
    grid = vss_grid.Grid(layout, "vss")
    head = grid.at("TopMetal1", [5000, 91500])[0]
    with pytest.raises(vss_grid.GridError, match="reaches no ground"):
        grid.solve(vss_grid.RESISTANCE["typical"], {head: 1e-3}, [])


def test_worst_difference_in_both_orders():
    for potentials, expected in [({"pair": 0.05, "QA": 0.045, "RE": 1.44}, ("RE", "QA", 1.395)),
                                 ({"pair": 1.44, "QA": 0.045, "RE": 0.05}, ("pair", "QA", 1.395)),
                                 ({"pair": -0.2, "QA": 0.3, "RE": 0.1}, ("QA", "pair", 0.5))]:
        high, low, difference = vss_grid.worst_difference(potentials)
        print(f"{potentials}: {high} above {low} by {difference:.4f} mV")
        assert (high, low) == expected[:2]
        assert difference == pytest.approx(expected[2], rel=1e-12)


def test_gain_effects_take_the_sign_of_each_difference():
    base = {"pair": 0.05, "QA": 0.05, "RE": 0.05, "QB wiring": 0.0, "differential": 0.0,
            "division cp": 1.0, "division cn": 1.0}
    for sign in (1, -1):
        figure = dict(base, pair=0.05 + sign * 0.1, RE=0.05 + sign * 1.0, **{"division cp": 1 - sign * 0.01})
        gains = vss_grid.effects(figure, CORNER)
        print(f"pair and RE {'above' if sign > 0 else 'below'} QA: {gains}")
        assert gains["pair current dB"] == pytest.approx(20 * math.log10(math.exp(-sign * 0.1e-3 / THERMAL)), rel=1e-6)
        assert gains["RE dB"] == pytest.approx(20 * math.log10(1 - sign * 1.0 / 64.61), rel=1e-9)
        assert gains["cp dB"] == pytest.approx(20 * math.log10(1 - sign * 0.01), rel=1e-9)
    gains = vss_grid.effects(dict(base, **{"QB wiring": 10.0, "differential": 1.0}), CORNER)
    print(f"10 ohm on QB's emitters and 1 ohm in each emitter path: {gains}")
    assert gains["QB wiring dB"] == pytest.approx(20 * math.log10(1 - 97.55e-6 * 10 / 64.61e-3), rel=1e-9)
    assert gains["degeneration dB"] == pytest.approx(-20 * math.log10(1 + 0.9522e-3 / THERMAL), rel=1e-6)


@pytest.mark.parametrize("content", [None, b"this is not a GDS file\n" * 20, "truncated", "stripe"])
def test_missing_or_garbled_layout_fails(tmp_path, content):
    path = tmp_path / "wakeamp.gds"
    if content in ("truncated", "stripe"):
        write_stripe(path)
        if content == "truncated":
            path.write_bytes(path.read_bytes()[:150])
    elif content is not None:
        path.write_bytes(content)
    command = [sys.executable, str(PROJECT / "layout" / "vss_grid.py"), str(path)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "vss_grid:" in result.stderr


def column_of(changes):
    """A column of figures within every limit, with some of them changed."""
    column = {key: 0.0 for key in vss_grid.DIFFERENCES + vss_grid.GAINS}
    column.update(changes)
    return column


def test_limits_name_each_figure_beyond_them():
    cases = [({}, []),
             ({"RE-QA": 0.1, "cp dB": -0.05}, []),
             ({"RE-QA": 0.1001}, ["RE's end less QA is 0.1001 mV"]),
             ({"QA-pair": -0.12, "QB wiring dB": -0.4064}, ["QA less pair is -0.1200 mV",
                                                             "Gain, QB's emitter wiring is -0.4064 dB"]),
             ({"cn dB": 0.0501, "pair current dB": -0.06}, ["Gain, pair current is -0.0600 dB",
                                                             "Gain, collector paths of N is 0.0501 dB"])]
    for changes, expected in cases:
        found = vss_grid.beyond_limits({"high": column_of(changes)})
        print(f"{changes}: {found}")
        assert len(found) == len(expected)
        for message, text in zip(found, expected):
            assert message.startswith(f"high: {text}, beyond the ")


FIGURE = {"P": 0.05, "N": 0.05, "QA": 0.045, "RE": 0.05, "pair": 0.05, "emitter P": 0.026, "emitter N": 0.026,
          "differential": 0.0016, "RL cp": 11.0, "RL cn": 11.0, "R1 cp": 11.0, "R1 cn": 11.0, "QB wiring": 1.0,
          "division cp": 1.0, "division cn": 1.0}


@pytest.mark.parametrize("changes, named", [
    ({}, []),
    ({"typical": {"RE": 0.195}}, ["typical: RE's end less QA is 0.1500 mV", "typical: RE's end less pair is 0.1450 mV"]),
    ({"high": {"QB wiring": 10.0}}, ["high: Gain, QB's emitter wiring is -0.1321 dB"]),
    ({"high": {"division cp": 0.99}}, ["high: Gain, collector paths of P is -0.0873 dB"])])
def test_script_prints_its_table_then_fails_beyond_a_limit(monkeypatch, capsys, changes, named):
    results = {name: dict(FIGURE, **changes.get(name, {})) for name in ("typical", "high")}
    monkeypatch.setattr(vss_grid, "figures", lambda path, corner: results)
    monkeypatch.setattr(sys, "stderr", sys.stdout)
    status = vss_grid.main(["wakeamp.gds"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    table = [index for index, line in enumerate(lines) if not line.startswith("vss_grid:")]
    assert [lines[index].split("  ")[0] for index in table] == ["Figure"] + [label for label, _ in vss_grid.ROWS]
    assert status == (1 if named else 0)
    messages = [line for line in lines if "beyond the" in line and "sits" not in line]
    assert [message.split(", beyond")[0] for message in messages] == [f"vss_grid: {text}" for text in named]
    assert all(lines.index(message) > table[-1] for message in messages)
    if not named:
        assert lines[-1].endswith("every difference is within 0.1 mV and every gain effect within 0.05 dB")
