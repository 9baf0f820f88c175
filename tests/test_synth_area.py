# ---------------------------------------------------------------------------
# test_synth_area.py  drawn-area estimate against hand figures
# ---------------------------------------------------------------------------

import json
from types import SimpleNamespace

import pytest

from conftest import DESIGN
from erisc import synth

UNIT_FF = 1.5 * 5.77 * 5.77 + 0.04 * 2 * (5.77 + 5.77)


@pytest.fixture(scope="module")
def one_section(tmp_path_factory):
    """ecg_lpf as one section (order 2, its own stop band) at a pitch of 11 um, written once."""
    folder = tmp_path_factory.mktemp("one_section")
    text = DESIGN.read_text()
    for key, value in (("order", "2"), ("stopband_db_min", "13.9"), ("noise_budget_uvrms", "1000.0"),
                       ("unit_pitch_um", "11.0")):
        line = next(line for line in text.splitlines() if line.startswith(key + " "))
        text = text.replace(line, f"{key} = {value}", 1)
    path = folder / "one_section.toml"
    path.write_text(text)
    synth.write(path, folder / "out")
    return {"record": json.loads((folder / "out" / "synth.json").read_text()),
            "summary": (folder / "out" / "synth.md").read_text()}


@pytest.mark.parametrize("key, name, units, capacitors, area", [
    # 29 + 2 + 2 + 20 + 3 + 3 = 59 units; side 8, since 7 x 7 = 49 < 59 <= 64;
    # 64 - 59 = 5 empty places; a ring of 4 x 8 + 4 = 36 dummies, so 10 x 10 places;
    # (10 x 11 um)^2 = 110^2 = 12100 um2
    ("noise_bounded", "noise-bounded", 59, {"D": 29, "C": 2, "G": 2, "B": 20, "A": 3, "F": 3}, 12100),
    # 167 + 167 + 17 + 17 + 25 + 17 = 410 units; side 21, since 20 x 20 = 400 < 410 <= 441;
    # 441 - 410 = 31 empty places; a ring of 4 x 21 + 4 = 88 dummies, so 23 x 23 places;
    # (23 x 11 um)^2 = 253^2 = 64009 um2
    ("conventional", "conventional", 410, {"D": 167, "B": 167, "A": 17, "C": 17, "F": 25, "G": 17}, 64009),
])
def test_area_of_one_section_hand(one_section, key, name, units, capacitors, area):
    record = one_section["record"]
    assert record["unit"]["pitch_um"] == 11.0
    assert len(record["sections"]) == 1
    section = record["sections"][0] if key == "noise_bounded" else record["sections"][0][key]
    assert {letter: capacitor["units"] for letter, capacitor in section["capacitors"].items()} == capacitors
    assert record["assignments"][key]["units"] == units
    assert record["assignments"][key]["area_um2"] == area
    row = next(line for line in one_section["summary"].splitlines() if line.startswith(f"| {name} |"))
    assert row.startswith(f"| {name} | {units} | {units * UNIT_FF / 1000:.2f} | {area} | ")


def _section(values, tnode=0.0):
    return SimpleNamespace(quantised={letter: synth.Capacitor(letter, tnetwork=value, tnode=tnode)
                                      if isinstance(value, tuple) else synth.Capacitor(letter, value)
                                      for letter, value in values.items()})


def test_area_counts_every_tnetwork_part_and_each_section_apart():
    config = SimpleNamespace(unit_w_um=5.77, unit_l_um=5.77, unit_ff=UNIT_FF, unit_pitch_um=9.0)
    # 10 + (2 + 3 + 4) + 2 + 12 + 3 + 5 = 41 places, each T-network part drawn
    # on its own; side 7 (36 < 41 <= 49), 8 empty places, a ring of 32
    # dummies, so 9 x 9 places: (9 x 9 um)^2 = 81^2 = 6561 um2
    tee = _section({"D": 10, "C": (2, 3, 4), "G": 2, "B": 12, "A": 3, "F": 5}, tnode=0.1)
    assert synth.drawn_area_um2([tee], config) == 6561
    # the 59 units of the one-section design: (10 x 9 um)^2 = 8100 um2
    plain = _section({"D": 29, "C": 2, "G": 2, "B": 20, "A": 3, "F": 3})
    assert synth.drawn_area_um2([plain], config) == 8100
    # two sections are two arrays, 6561 + 8100 = 14661 um2 (one array of the
    # 100 places would be 12 x 12 places, 11664 um2)
    assert synth.drawn_area_um2([tee, plain], config) == 14661
