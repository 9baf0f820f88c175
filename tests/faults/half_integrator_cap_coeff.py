#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# half_integrator_cap_coeff.py  writes the six halved-capacitor fault patches
# ---------------------------------------------------------------------------

import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCE = ROOT / "erisc" / "synth" / "report.py"
ANCHOR = "            capacitor = capacitors[name]\n"
CASES = [(1, "D", "s1_i1"), (1, "B", "s1_i2"), (2, "D", "s2_i1"), (2, "B", "s2_i2"), (3, "D", "s3_i1"), (3, "B", "s3_i2")]


def patch(section, letter, opamp):
    before = SOURCE.read_text().splitlines(keepends=True)
    if before.count(ANCHOR) != 1:
        raise SystemExit(f"{SOURCE}: the anchor line is not there exactly once")
    at = before.index(ANCHOR) + 1
    after = before[:at] + [
        f"            if section.index == {section} and name == \"{letter}\":\n",
        "                capacitor = type(capacitor)(name, capacitor.units / 2)\n",
    ] + before[at:]
    header = (
        f"Deliberate test bug: the integrating capacitor {letter} of section {section} (op-amp {opamp}) is\n"
        "written to the netlists at half its units, while the synthesis record keeps\n"
        "the full value. The coefficient check of the written netlists must fail.\n"
        "Written by tests/faults/half_integrator_cap_coeff.py.\n\n"
    )
    diff = difflib.unified_diff(before, after, "a/erisc/synth/report.py", "b/erisc/synth/report.py", n=3)
    return header + "".join(diff)


for section, letter, opamp in CASES:
    target = Path(__file__).parent / f"half_integrator_cap_coeff_{opamp}.patch"
    target.write_text(patch(section, letter, opamp))
    print(f"wrote {target.relative_to(ROOT)}")
