# ---------------------------------------------------------------------------
# test_netlist.py  template rendering and committed views
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
import tomllib

import pytest

from conftest import DESIGN, ROOT, synth_record
from erisc import design as design_file
from erisc import netlist


def test_render_writes_every_template(tmp_path):
    written = {path.name for path in netlist.render_all(DESIGN, tmp_path, synth_record())}
    templates = {path.name[:-3] for kind in ("cells", "benches")
                 for path in (ROOT / "erisc" / "templates" / kind).glob("*.j2")}
    assert written == templates


def test_header_names_sources_only(tmp_path):
    for path in netlist.render_all(DESIGN, tmp_path, synth_record()):
        text = path.read_text()
        assert "rendered by erisc netlist from erisc/templates/" in text
        assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text)


def test_render_is_repeatable(tmp_path):
    first = {p.name: p.read_text() for p in netlist.render_all(DESIGN, tmp_path / "a", synth_record())}
    second = {p.name: p.read_text() for p in netlist.render_all(DESIGN, tmp_path / "b", synth_record())}
    assert first == second


def test_no_multiplier_on_own_subcircuits(tmp_path):
    own = set()
    rendered = netlist.render_all(DESIGN, tmp_path, synth_record())
    for path in rendered:
        own |= set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    for path in rendered:
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX" and any(f.lower() in own for f in fields):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"



def test_ota_bench_takes_synthesis(tmp_path):
    record = {"opamps": {
        "s1_i1": {"load_pf": 0.5, "beta_min": 0.61, "integrating_pf": 0.7},
        "s1_i2": {"load_pf": 2.9, "beta_min": 0.42, "integrating_pf": 0.4},
        "s2_i1": {"load_pf": 1.1, "beta_min": 0.83, "integrating_pf": 0.9},
    }}
    synth_path = tmp_path / "synth.json"
    synth_path.write_text(json.dumps(record))
    bench = next(path for path in netlist.render_all(DESIGN, tmp_path / "out", synth_path) if path.name == "ota.sp")
    text = bench.read_text()
    assert re.search(r"^CL\s+OUT VSS 2.9e-12$", text, re.M)
    assert re.search(r"^Cf\s+FB\s+INN 4e-13$", text, re.M)
    assert 'echo "beta_min 0.42" > ota_setup.txt' in text


def test_ota_bench_runs_six_half_periods(tmp_path):
    # At 8 kHz a half period is 62.5 us: the fall starts at 312.5 us, and the
    # run and its stated stop time end one half period later, at 375 us.
    bench = next(path for path in netlist.render_all(DESIGN, tmp_path, synth_record()) if path.name == "ota.sp")
    lines = bench.read_text().splitlines()
    assert "tran 6.25e-08 0.000375 0 3.125e-08" in lines
    assert 'echo "half_period_s 6.25e-05" >> ota_setup.txt' in lines
    assert 'echo "tran_stop_s 0.000375" >> ota_setup.txt' in lines
    assert 'echo "tran_max_step_s 3.125e-08" >> ota_setup.txt' in lines
    drive = [line for line in lines if line.startswith("Vs ")]
    assert len(drive) == 1
    times = [float(word) for word in re.search(r"pwl\((.*)\)", drive[0]).group(1).split()[0::2]]
    assert times == [0, 0.00025, 0.0002500625, 0.0003125, 0.0003125625]


def test_worst_opamp_in_both_orders():
    first = {"a": {"load_pf": 1.0, "beta_min": 0.3, "integrating_pf": 0.5},
             "b": {"load_pf": 2.0, "beta_min": 0.6, "integrating_pf": 0.8}}
    second = dict(reversed(list(first.items())))
    for record in (first, second):
        worst = netlist.opamp_worst({"opamps": record})
        assert (worst["load_pf"], worst["load_opamp"]) == (2.0, "b")
        assert (worst["beta_min"], worst["beta_opamp"], worst["integrating_pf"]) == (0.3, "a", 0.5)


@pytest.mark.parametrize("text, message", [
    (None, "no synthesis record"),
    ("{not json", "not a readable synthesis record"),
    ('{"opamps": {}}', "has no op-amps"),
    ('{"opamps": {"a": {"load_pf": 1.0}}}', "unreadable op-amp entry"),
    ('{"opamps": {"a": {"load_pf": "10", "beta_min": 0.5, "integrating_pf": 0.5}}}', "unreadable op-amp entry a"),
    ('{"opamps": {"a": {"load_pf": 1.0, "beta_min": 0, "integrating_pf": 0.5}}}',
     r"unreadable op-amp entry a \(beta_min = 0\)"),
    ('{"opamps": {"a": {"load_pf": 1.0, "beta_min": 1.0001, "integrating_pf": 0.5}}}',
     r"op-amp entry a has beta_min = 1.0001, above 1"),
    ('{"opamps": {"a": {"load_pf": 1.0, "beta_min": 3.0, "integrating_pf": 0.5}}}',
     r"op-amp entry a has beta_min = 3.0, above 1"),
    ('{"opamps": {"a": {"load_pf": 1.0, "beta_min": NaN, "integrating_pf": 0.5}}}',
     r"unreadable op-amp entry a \(beta_min = nan\)"),
    ('{"opamps": {"a": {"load_pf": Infinity, "beta_min": 0.5, "integrating_pf": 0.5}}}',
     r"unreadable op-amp entry a \(load_pf = inf\)"),
])
def test_bad_synthesis_record(tmp_path, text, message):
    synth_path = tmp_path / "synth.json"
    if text is not None:
        synth_path.write_text(text)
    with pytest.raises(design_file.DesignError, match=message):
        netlist.render_all(DESIGN, tmp_path / "out", synth_path)


@pytest.mark.parametrize("beta_min", [1.0, 0.999, 1e-6])
def test_beta_min_inside_range(beta_min):
    worst = netlist.opamp_worst({"opamps": {"a": {"load_pf": 1.0, "beta_min": beta_min, "integrating_pf": 0.5}}})
    assert worst["beta_min"] == beta_min


def test_beta_min_above_one_in_both_orders():
    first = {"good": {"load_pf": 1.0, "beta_min": 0.4, "integrating_pf": 0.5},
             "bad": {"load_pf": 2.0, "beta_min": 1.5, "integrating_pf": 0.8}}
    second = dict(reversed(list(first.items())))
    for record in (first, second):
        with pytest.raises(design_file.DesignError, match="op-amp entry bad has beta_min = 1.5, above 1"):
            netlist.opamp_worst({"opamps": record})


# ---------------------------------------------------------------------------
# template errors
# ---------------------------------------------------------------------------

@pytest.fixture
def template_copy(tmp_path, monkeypatch):
    """A private copy of the templates that netlist renders from."""
    target = tmp_path / "templates"
    shutil.copytree(ROOT / "erisc" / "templates", target)
    monkeypatch.setattr(netlist, "TEMPLATES", target)
    return target


@pytest.mark.parametrize("old, new, message", [
    ("d.MP.ng", "d.MQ.ng", r"^erisc/templates/cells/tgate.spice.j2: 'dict object' has no attribute 'MQ'$"),
    ("{{ source }}", "{{ sourse }}", r"^erisc/templates/cells/tgate.spice.j2: 'sourse' is undefined$"),
    ("{% set d = cells.tgate.devices %}", "{% set d cells.tgate.devices %}",
     r"^erisc/templates/cells/tgate.spice.j2, line 5: expected token 'end of statement block', got 'cells'$"),
])
def test_template_error_is_design_error(template_copy, tmp_path, old, new, message):
    path = template_copy / "cells" / "tgate.spice.j2"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(design_file.DesignError, match=message):
        netlist.render_all(DESIGN, tmp_path / "out", synth_record())


def test_undefined_size_through_the_um_filter(template_copy, tmp_path):
    path = template_copy / "cells" / "tgate.spice.j2"
    text = path.read_text()
    assert "d.MP.w|um" in text
    path.write_text(text.replace("d.MP.w|um", "d.MP.width|um", 1))
    with pytest.raises(design_file.DesignError,
                       match=r"^erisc/templates/cells/tgate.spice.j2: 'dict object' has no attribute 'width'$"):
        netlist.render_all(DESIGN, tmp_path / "out", synth_record())


@pytest.mark.parametrize("beta_min, accepted", [(0.99994, True), (0.99995, False), (1.0, False)])
def test_ota_bench_needs_beta_below_one(tmp_path, beta_min, accepted):
    record = {"opamps": {"s1_i1": {"load_pf": 2.0, "beta_min": beta_min, "integrating_pf": 0.5}}}
    synth_path = tmp_path / "synth.json"
    synth_path.write_text(json.dumps(record))
    if accepted:
        netlist.render_all(DESIGN, tmp_path / "out", synth_path)
    else:
        with pytest.raises(design_file.DesignError,
                           match=f"beta_min {beta_min} of s1_i1 leaves the ota testbench no sampling capacitor"):
            netlist.render_all(DESIGN, tmp_path / "out", synth_path)


def test_template_of_unknown_name(template_copy, tmp_path):
    (template_copy / "cells" / "extra.spice.j2").write_text("{{ cells.miller_ota.cc_area }}\n")
    with pytest.raises(design_file.DesignError,
                       match=r"^erisc/templates/cells/extra.spice.j2: 'dict object' has no attribute 'cc_area'$"):
        netlist.render_all(DESIGN, tmp_path / "out", synth_record())


# ---------------------------------------------------------------------------
# sizes read back
# ---------------------------------------------------------------------------

def _instances(path):
    sizes = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            values = dict(field.split("=") for field in fields if "=" in field)
            sizes[fields[0][1:]] = values
    return sizes


def _um(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def test_sizes_read_back(tmp_path):
    cells = tomllib.loads(DESIGN.read_text())["cell"]
    netlist.render_all(DESIGN, tmp_path, synth_record())

    for cell_name in ("miller_ota", "tgate"):
        devices = cells[cell_name]["devices"]
        sizes = _instances(tmp_path / "cells" / f"{cell_name}.spice")
        expected = set(devices) | ({"CC"} if cell_name == "miller_ota" else set())
        assert set(sizes) == expected

        for name, device in devices.items():
            assert math.isclose(_um(sizes[name]["w"]), device["w"], rel_tol=1e-9), (cell_name, name)
            assert math.isclose(_um(sizes[name]["l"]), device["l"], rel_tol=1e-9), (cell_name, name)
            assert int(sizes[name]["ng"]) == device.get("ng", 1), (cell_name, name)

    capacitor = _instances(tmp_path / "cells" / "miller_ota.spice")["CC"]
    assert math.isclose(_um(capacitor["w"]), cells["miller_ota"]["cc_w"], rel_tol=1e-9)
    assert math.isclose(_um(capacitor["l"]), cells["miller_ota"]["cc_l"], rel_tol=1e-9)
    assert set(capacitor) == {"w", "l"}


def test_largest_finger_count_read_back(tmp_path):
    netlist.render_all(DESIGN, tmp_path, synth_record())
    sizes = _instances(tmp_path / "cells" / "miller_ota.spice")
    assert (sizes["M7"]["w"], sizes["M7"]["l"], sizes["M7"]["ng"]) == ("7.68u", "8u", "12")
    assert (sizes["M6"]["w"], sizes["M6"]["ng"]) == ("27.2u", "17")
