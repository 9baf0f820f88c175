# ---------------------------------------------------------------------------
# test_netlist.py  template rendering and committed views
# ---------------------------------------------------------------------------

import copy
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, DESIGN, ROOT, synth_record
from erisc import design as design_file
from erisc import netlist

SIZED = CASES / "sized_hand.json"

HAND_FILES = {
    "miller_ota_a.spice", "miller_ota_b.spice", "tgate.spice",
    "ota_a.sp", "ota_b.sp", "ota_offset_a.sp", "ota_offset_b.sp", "tgate.sp",
}


def render(out, sized=SIZED, synth=None):
    return netlist.render_all(DESIGN, out, synth or synth_record(), sized)


def hand_record():
    return json.loads(SIZED.read_text())


def write_record(folder, record, name="sized.json"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(json.dumps(record, indent=1))
    return path


def matching_synthesis(folder, record):
    """A synthesis record whose op-amps carry each group's load and beta_min, so the record is not stale."""
    synthesis = json.loads(synth_record().read_text())
    for group in record["groups"]:
        for member in group["members"]:
            entry = synthesis["opamps"][member]
            entry["load_pf"] = min(entry["load_pf"], group["load_pf"])
            entry["beta_min"] = max(entry["beta_min"], group["beta_min"])
        synthesis["opamps"][group["load_opamp"]]["load_pf"] = group["load_pf"]
        synthesis["opamps"][group["beta_opamp"]]["beta_min"] = group["beta_min"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "synth.json"
    path.write_text(json.dumps(synthesis))
    return path


def written(paths):
    return {path.name: path for path in paths}


# ---------------------------------------------------------------------------
# whole render
# ---------------------------------------------------------------------------

def test_render_writes_every_template(tmp_path):
    templates = {path.relative_to(ROOT / "erisc" / "templates").as_posix()
                 for kind in ("cells", "benches") for path in (ROOT / "erisc" / "templates" / kind).glob("*.j2")}
    assert templates == {"cells/miller_ota.spice.j2", "cells/tgate.spice.j2", "benches/ota.sp.j2",
                         "benches/ota_offset.sp.j2", "benches/tgate.sp.j2"}
    assert set(written(render(tmp_path))) == HAND_FILES


def test_header_names_sources_only(tmp_path):
    for path in render(tmp_path):
        text = path.read_text()
        header = re.findall(r"(?m)^\* rendered by erisc netlist from (.*)$", text)
        assert len(header) == 1, path.name
        assert header[0].startswith("erisc/templates/"), path.name
        assert header[0].endswith("sized_hand.json") == ("tgate" not in path.name), path.name
        assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text)


def test_render_is_repeatable(tmp_path):
    first = {p.name: p.read_text() for p in render(tmp_path / "a")}
    second = {p.name: p.read_text() for p in render(tmp_path / "b")}
    assert first == second


def test_no_multiplier_on_own_subcircuits(tmp_path):
    own = set()
    rendered = render(tmp_path)
    for path in rendered:
        own |= set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    assert own == {"miller_ota_a", "miller_ota_b", "tgate"}
    for path in rendered:
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX" and any(f.lower() in own for f in fields):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"


# ---------------------------------------------------------------------------
# one cell and one bench per group
# ---------------------------------------------------------------------------

def renamed(names):
    record = hand_record()
    for group, name in zip(record["groups"], names):
        old = group["name"]
        group["name"], group["cell"] = name, f"miller_ota_{name}"
        record["opamps"] = {member: name if owner == old else owner for member, owner in record["opamps"].items()}
    return record


def one_group():
    record = hand_record()
    first, second = record["groups"]
    first["members"] += second["members"]
    first["noise"]["members"].update(second["noise"]["members"])
    first["load_pf"], first["load_opamp"] = second["load_pf"], second["load_opamp"]
    record["groups"] = [first]
    record["opamps"] = {member: "a" for member in record["opamps"]}
    return record


@pytest.mark.parametrize("names", [("a", "b"), ("p", "q"), ("q", "p"), ("a",)])
def test_one_cell_and_bench_per_group(tmp_path, names):
    record = one_group() if names == ("a",) else renamed(names)
    files = written(render(tmp_path / "out", write_record(tmp_path, record)))
    expected = {"tgate.spice", "tgate.sp"}
    for name in names:
        expected |= {f"miller_ota_{name}.spice", f"ota_{name}.sp", f"ota_offset_{name}.sp"}
    assert set(files) == expected

    for name in names:
        cell = files[f"miller_ota_{name}.spice"].read_text()
        assert re.findall(r"(?m)^\.subckt (\S+) ", cell) == [f"miller_ota_{name}"]
        assert re.findall(r"(?m)^\.ends (\S+)$", cell) == [f"miller_ota_{name}"]
        for bench in (f"ota_{name}.sp", f"ota_offset_{name}.sp"):
            duts = re.findall(r"(?m)^Xdut .* (\S+)$", files[bench].read_text())
            assert duts == [f"miller_ota_{name}"], bench


def test_groups_in_either_order_render_alike(tmp_path):
    record = hand_record()
    record["groups"].reverse()
    first = {p.name: p.read_text() for p in render(tmp_path / "a")}
    second = {p.name: p.read_text().replace(str(tmp_path / "sized.json"), str(SIZED))
              for p in render(tmp_path / "b", write_record(tmp_path, record))}
    assert first == second


def test_cell_serves_the_members_of_its_group(tmp_path):
    files = written(render(tmp_path))
    assert "* serves s1_i1, s1_i2, s2_i1, s2_i2, s3_i1\n" in files["miller_ota_a.spice"].read_text()
    assert "* serves s3_i2\n" in files["miller_ota_b.spice"].read_text()


# ---------------------------------------------------------------------------
# sizing record
# ---------------------------------------------------------------------------

def without_groups(record):
    del record["groups"]
    return record


def three_groups(record):
    third = copy.deepcopy(record["groups"][1])
    third["name"], third["cell"], third["members"] = "c", "miller_ota_c", ["s3_i3"]
    third["load_opamp"] = third["beta_opamp"] = "s3_i3"
    third["noise"]["members"] = {"s3_i3": third["noise"]["members"]["s3_i2"]}
    record["groups"].append(third)
    record["opamps"]["s3_i3"] = "c"
    return record


@pytest.mark.parametrize("change, message", [
    (without_groups, r"sizing record: missing key 'groups'$"),
    (lambda record: dict(record, groups=[]), r"sizing record.groups: expected a list of 1 to 2 groups, got \[\]$"),
    (lambda record: dict(record, groups={}), r"sizing record.groups: expected a list of 1 to 2 groups, got \{\}$"),
    (three_groups, r"sizing record.groups: expected a list of 1 to 2 groups"),
])
def test_group_less_sizing_record(tmp_path, change, message):
    path = write_record(tmp_path, change(hand_record()))
    with pytest.raises(design_file.DesignError, match=message):
        render(tmp_path / "out", path)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, message", [
    (None, r"sized\.json: no sizing record \(run 'erisc size' first\)$"),
    ("{not json", r"sized\.json: not a readable sizing record"),
    ("", r"sized\.json: not a readable sizing record"),
    ("[]", r"sizing record: expected an object, got \[\]$"),
])
def test_missing_or_garbled_sizing_record(tmp_path, text, message):
    path = tmp_path / "sized.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(design_file.DesignError, match=message):
        render(tmp_path / "out", path)
    assert not (tmp_path / "out").exists()


def test_sizing_record_defaults_to_the_build_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(design_file.DesignError, match=r"^build/ecg_lpf/sized\.json: no sizing record"):
        netlist.render_all(DESIGN, tmp_path / "out", synth_record())


def dropped(record, member):
    """The record without one op-amp, and without its group when that empties."""
    for group in record["groups"]:
        if member in group["members"]:
            group["members"].remove(member)
            del group["noise"]["members"][member]
            for key in ("load_opamp", "beta_opamp"):
                if group[key] == member and group["members"]:
                    group[key] = group["members"][-1]
    record["groups"] = [group for group in record["groups"] if group["members"]]
    del record["opamps"][member]
    return record


@pytest.mark.parametrize("member", ["s1_i1", "s3_i1", "s3_i2"])
def test_sizing_record_missing_an_opamp_of_synthesis(tmp_path, member):
    path = write_record(tmp_path, dropped(hand_record(), member))
    with pytest.raises(design_file.DesignError,
                       match=rf"^sizing record.groups: op-amp {member} of the synthesis record is in no group$"):
        render(tmp_path / "out", path)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("member", ["s1_i1", "s3_i2"])
def test_synthesis_record_missing_an_opamp_of_the_groups(tmp_path, member):
    record = json.loads(synth_record().read_text())
    del record["opamps"][member]
    synth_path = tmp_path / "synth.json"
    synth_path.write_text(json.dumps(record))
    with pytest.raises(design_file.DesignError,
                       match=rf"^sizing record.groups: {member} is not an op-amp of the synthesis record$"):
        render(tmp_path / "out", synth=synth_path)


def test_cli_refuses_a_missing_sizing_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "erisc", "netlist", str(DESIGN), "--out", str(tmp_path / "out"),
                             "--synth", str(synth_record()), "--sized", str(tmp_path / "absent.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == f"erisc: {tmp_path / 'absent.json'}: no sizing record (run 'erisc size' first)\n"
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------------
# ota testbenches
# ---------------------------------------------------------------------------

def bench_values(text):
    return {
        "CL": re.findall(r"(?m)^CL\s+OUT VSS (\S+)$", text),
        "Cf": re.findall(r"(?m)^Cf\s+FB\s+INN (\S+)$", text),
        "Cs": re.findall(r"(?m)^Cs\s+CS\s+VS\s+(\S+)$", text),
        "beta_min": re.findall(r'(?m)^echo "beta_min (\S+)" > ota_setup\.txt$', text),
        "ibias": re.findall(r"(?m)^\.param ibias = (\S+)$", text),
    }


def test_ota_benches_take_the_hand_groups(tmp_path):
    # The bench prints load and Cf to 0.1 fF and beta to four digits, and Cs is
    # Cf (1 - beta) / beta from those: 1.6276 x 0.4754 / 0.5246 = 1.47495 pF
    # for group a and 2.0345 x 0.0698 / 0.9302 = 0.152666 pF for group b.
    files = written(render(tmp_path))
    a = bench_values(files["ota_a.sp"].read_text())
    b = bench_values(files["ota_b.sp"].read_text())
    assert (a["CL"], a["Cf"], a["beta_min"], a["ibias"]) == (["7.975e-13"], ["1.6276e-12"], ["0.5246"], ["2.5e-08"])
    assert (b["CL"], b["Cf"], b["beta_min"], b["ibias"]) == (["3.4135e-12"], ["2.0345e-12"], ["0.9302"], ["2.5e-08"])
    assert float(a["Cs"][0]) == pytest.approx(1.47495e-12, rel=1e-5)
    assert float(b["Cs"][0]) == pytest.approx(0.152666e-12, rel=1e-5)


def test_ota_bench_takes_its_own_group(tmp_path):
    record = hand_record()
    first, second = record["groups"]
    first.update(load_pf=0.9, beta_min=0.42, integrating_pf=0.4)
    second.update(load_pf=2.9, beta_min=0.61, integrating_pf=0.7)
    record["ibias_na"]["nominal"] = 30.0
    files = written(render(tmp_path / "out", write_record(tmp_path, record),
                           matching_synthesis(tmp_path / "synth", record)))

    # Cs: 0.4 x 0.58 / 0.42 = 0.552381 pF and 0.7 x 0.39 / 0.61 = 0.447541 pF
    for bench, load, cf, beta, cs in (("ota_a.sp", "9e-13", "4e-13", "0.42", 0.552381e-12),
                                      ("ota_b.sp", "2.9e-12", "7e-13", "0.61", 0.447541e-12)):
        values = bench_values(files[bench].read_text())
        assert (values["CL"], values["Cf"], values["beta_min"]) == ([load], [cf], [beta]), bench
        assert float(values["Cs"][0]) == pytest.approx(cs, rel=1e-5), bench
        assert values["ibias"] == ["3e-08"], bench

    offset = files["ota_offset_b.sp"].read_text()
    assert re.findall(r"(?m)^\.param ibias = (\S+)$", offset) == ["3e-08"]


def test_ota_bench_names_its_members(tmp_path):
    files = written(render(tmp_path))
    members_a = re.findall(r'(?m)^echo "member_(\S+) .*" >> ota_setup\.txt$', files["ota_a.sp"].read_text())
    members_b = re.findall(r'(?m)^echo "member_(\S+) .*" >> ota_setup\.txt$', files["ota_b.sp"].read_text())
    assert members_a == ["s1_i1", "s1_i2", "s2_i1", "s2_i2", "s3_i1"]
    assert members_b == ["s3_i2"]


@pytest.mark.parametrize("bench", ["ota_a.sp", "ota_b.sp"])
def test_ota_bench_runs_six_half_periods(tmp_path, bench):
    # At 8 kHz a half period is 62.5 us: the fall starts at 312.5 us, and the
    # run and its stated stop time end one half period later, at 375 us.
    lines = written(render(tmp_path))[bench].read_text().splitlines()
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
        render(tmp_path / "out", synth=synth_path)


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


@pytest.mark.parametrize("index, opamp", [(0, "s3_i1"), (1, "s3_i2")])
@pytest.mark.parametrize("beta_min, accepted", [(0.99994, True), (0.99995, False), (1.0, False)])
def test_ota_bench_needs_beta_below_one(tmp_path, index, opamp, beta_min, accepted):
    record = hand_record()
    record["groups"][index]["beta_min"] = beta_min
    path = write_record(tmp_path, record)
    synthesis = matching_synthesis(tmp_path / "synth", record)
    if accepted:
        render(tmp_path / "out", path, synthesis)
    else:
        with pytest.raises(design_file.DesignError,
                           match=f"^sizing record: beta_min {beta_min} of {opamp} leaves the ota testbench "
                                 "no sampling capacitor$"):
            render(tmp_path / "out", path, synthesis)


@pytest.mark.parametrize("key, value", [("load_pf", 0.9), ("beta_min", 0.42)])
def test_stale_sizing_record_is_refused(tmp_path, key, value):
    record = hand_record()
    record["groups"][0][key] = value
    with pytest.raises(design_file.DesignError, match=rf"group a has {key} {value:g}, and the synthesis record "
                                                      r"gives .* for its members \(run 'erisc size' again\)"):
        render(tmp_path / "out", write_record(tmp_path, record))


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
        render(tmp_path / "out")


@pytest.mark.parametrize("old, new, message", [
    ("group.cc.w|um", "group.cc.width|um", r"'dict object' has no attribute 'width'$"),
    ('mos("M5",', 'mos("M9",', r"'dict object' has no attribute 'M9'$"),
    ("{{ group.cell }} INP", "{{ group.cel }} INP", r"'dict object' has no attribute 'cel'$"),
])
def test_grouped_template_error_is_design_error(template_copy, tmp_path, old, new, message):
    path = template_copy / "cells" / "miller_ota.spice.j2"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(design_file.DesignError, match=r"^erisc/templates/cells/miller_ota.spice.j2: " + message):
        render(tmp_path / "out")


def test_undefined_size_through_the_um_filter(template_copy, tmp_path):
    path = template_copy / "cells" / "tgate.spice.j2"
    text = path.read_text()
    assert "d.MP.w|um" in text
    path.write_text(text.replace("d.MP.w|um", "d.MP.width|um", 1))
    with pytest.raises(design_file.DesignError,
                       match=r"^erisc/templates/cells/tgate.spice.j2: 'dict object' has no attribute 'width'$"):
        render(tmp_path / "out")


def test_template_of_unknown_name(template_copy, tmp_path):
    (template_copy / "cells" / "extra.spice.j2").write_text("{{ cells.tgate.cc_area }}\n")
    with pytest.raises(design_file.DesignError,
                       match=r"^erisc/templates/cells/extra.spice.j2: 'dict object' has no attribute 'cc_area'$"):
        render(tmp_path / "out")


def test_ungrouped_template_sees_no_group(template_copy, tmp_path):
    (template_copy / "cells" / "extra.spice.j2").write_text("{{ group.cell }}\n")
    with pytest.raises(design_file.DesignError,
                       match=r"^erisc/templates/cells/extra.spice.j2: 'None' has no attribute 'cell'$"):
        render(tmp_path / "out")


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
    devices = tomllib.loads(DESIGN.read_text())["cell"]["tgate"]["devices"]
    render(tmp_path)
    sizes = _instances(tmp_path / "cells" / "tgate.spice")
    assert set(sizes) == {"MN", "MP"}
    for name, device in devices.items():
        assert math.isclose(_um(sizes[name]["w"]), device["w"], rel_tol=1e-9), name
        assert math.isclose(_um(sizes[name]["l"]), device["l"], rel_tol=1e-9), name
        assert int(sizes[name]["ng"]) == device.get("ng", 1), name


# Seventeen transistors and the compensation capacitor in each cell.
OPAMP_INSTANCES = {"M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MP1", "MP2", "MP3", "MP4",
                   "MN1", "MN2", "MN3", "MIN", "MIP", "CC"}


def test_opamp_sizes_read_back(tmp_path):
    record = hand_record()
    render(tmp_path)
    assert len(OPAMP_INSTANCES) == 18
    for group in record["groups"]:
        sizes = _instances(tmp_path / "cells" / f"{group['cell']}.spice")
        assert set(sizes) == OPAMP_INSTANCES, group["cell"]
        assert set(group["devices"]) == OPAMP_INSTANCES - {"CC"}, group["cell"]

        for name, device in group["devices"].items():
            assert math.isclose(_um(sizes[name]["w"]), device["w"], rel_tol=1e-9), (group["cell"], name)
            assert math.isclose(_um(sizes[name]["l"]), device["l"], rel_tol=1e-9), (group["cell"], name)
            assert int(sizes[name]["ng"]) == device["ng"], (group["cell"], name)

        capacitor = sizes["CC"]
        assert set(capacitor) == {"w", "l"}
        assert math.isclose(_um(capacitor["w"]), group["cc"]["w"], rel_tol=1e-9), group["cell"]
        assert math.isclose(_um(capacitor["l"]), group["cc"]["l"], rel_tol=1e-9), group["cell"]


def test_opamp_sizes_follow_an_edited_record(tmp_path):
    record = hand_record()
    record["groups"][1]["devices"]["M6"] = {"w": 6.0, "l": 0.5, "ng": 3}
    record["groups"][1]["cc"].update(w=16.0, l=12.0)
    render(tmp_path / "out", write_record(tmp_path, record))
    sizes = _instances(tmp_path / "out" / "cells" / "miller_ota_b.spice")
    assert (sizes["M6"]["w"], sizes["M6"]["l"], sizes["M6"]["ng"]) == ("6u", "0.5u", "3")
    assert (sizes["CC"]["w"], sizes["CC"]["l"]) == ("16u", "12u")
    assert _instances(tmp_path / "out" / "cells" / "miller_ota_a.spice")["M6"]["w"] == "9u"


def test_largest_finger_count_read_back(tmp_path):
    render(tmp_path)
    first = _instances(tmp_path / "cells" / "miller_ota_a.spice")
    second = _instances(tmp_path / "cells" / "miller_ota_b.spice")
    assert (first["M7"]["w"], first["M7"]["l"], first["M7"]["ng"]) == ("22u", "5.66u", "22")
    assert (second["M7"]["w"], second["M7"]["l"], second["M7"]["ng"]) == ("31u", "8u", "31")
    assert (first["CC"]["w"], first["CC"]["l"]) == ("30u", "30u")
    assert (second["CC"]["w"], second["CC"]["l"]) == ("14u", "14u")


@pytest.mark.parametrize("device, gate, source", [("MN3", "EN", "VSS"), ("MP4", "ENB", "VDD")])
def test_power_down_switches_stack_with_tail_and_output(tmp_path, device, gate, source):
    render(tmp_path)
    for cell in ("miller_ota_a", "miller_ota_b"):
        lines = {line.split()[0]: line.split() for line in (tmp_path / "cells" / f"{cell}.spice").read_text().splitlines()
                 if line.startswith("X")}
        switch = lines[f"X{device}"]
        assert (switch[2], switch[3]) == (gate, source), cell
        # the switch drain is the source of M5 (foot) or of M6 (head)
        stacked = lines["XM5" if device == "MN3" else "XM6"]
        assert stacked[3] == switch[1], cell
