# ---------------------------------------------------------------------------
# cli.py  erisc command line
# ---------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from erisc import design as design_file
from erisc import kitrules
from erisc import lut
from erisc import netlist
from erisc import size
from erisc import synth

LAYOUT_MAIN = Path(__file__).parent / "layout" / "main.py"


def _netlist(args):
    for path in netlist.render_all(args.design, args.out, args.synth, args.sized):
        print(f"wrote {path}")
    return 0


def _synth(args):
    for path in synth.write(args.design, args.out):
        print(f"wrote {path}")
    return 0


def klayout_call(cell, schematic, out):
    """Command and environment that run one cell's generator under klayout -zz."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise design_file.DesignError("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise design_file.DesignError("PDK_ROOT is not set")

    # SG13_dev PCells load only inside the KLayout application, with the kit's
    # klayout folder on KLAYOUT_PATH.
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
    command = [
        klayout, "-zz", "-r", str(LAYOUT_MAIN),
        "-rd", f"root={Path(__file__).parent.parent.resolve()}",
        "-rd", f"cell={cell}",
        "-rd", f"netlist={Path(schematic).resolve()}",
        "-rd", f"out={Path(out).resolve()}",
    ]
    return command, env


def _layout(args):
    # A cell is known by its rendered netlist (miller_ota_a, a group of the
    # op-amp sizer) or by its table in the design file.
    design = design_file.load(args.design)
    schematic = Path(args.netlist or f"build/netlist/cells/{args.cell}.spice")
    if not schematic.is_file():
        design_file.cell(design, args.cell)
        raise design_file.DesignError(f"{schematic}: no rendered netlist (run 'erisc netlist' first)")
    out = Path(args.out or f"build/gds/{args.cell}.gds")
    command, env = klayout_call(args.cell, schematic, out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()

    # The kit's PCell library writes its preprocessed code to a fixed name in
    # the temporary folder and removes it after loading, so two layouts run at
    # once (the planted faults are built in parallel) can delete each other's
    # file. Each run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="erisc-layout-") as scratch:
        result = subprocess.run(command, env=dict(env, TMPDIR=scratch))
    if result.returncode != 0 or not out.is_file():
        print(f"erisc: layout of {args.cell} failed (klayout exit {result.returncode})", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


def _kit_rules(args):
    return kitrules.check(args.gds)


def _size(args):
    try:
        path = size.write(args.design, args.out, args.synth, args.limits, args.lut)
    except size.SizeError as error:
        print(f"erisc: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


def _lut(args):
    command = f"python3 -m erisc lut --limits {args.limits} --out {args.out} --jobs {args.jobs}"
    try:
        paths = lut.build(args.limits, args.out, args.jobs, command=command)
    except lut.LutError as error:
        print(f"erisc: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erisc", description="switched-capacitor filter sizing and build")
    commands = parser.add_subparsers(dest="command", required=True)

    synthesis = commands.add_parser("synth", help="size the Fleischer-Laker capacitors of a filter")
    synthesis.add_argument("design")
    synthesis.add_argument("--out", help="output folder (default: build/<filter name>)")
    synthesis.set_defaults(run=_synth)

    render = commands.add_parser("netlist", help="render cell netlists and testbenches")
    render.add_argument("design")
    render.add_argument("--out", default="build/netlist")
    render.add_argument("--synth", help="synthesis record to read (default: build/<filter name>/synth.json)")
    render.add_argument("--sized", help="sizing record to read (default: build/<filter name>/sized.json)")
    render.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="lay out one cell under klayout -zz")
    layout.add_argument("design")
    layout.add_argument("--cell", required=True)
    layout.add_argument("--netlist")
    layout.add_argument("--out")
    layout.set_defaults(run=_layout)

    rules = commands.add_parser("kit-rules", help="check LU.b and wide-metal spacing on GDS files")
    rules.add_argument("gds", nargs="+")
    rules.set_defaults(run=_kit_rules)

    sizer = commands.add_parser("size", help="size the op-amp groups from synthesis and the gm/ID tables")
    sizer.add_argument("design")
    sizer.add_argument("--out", help="output folder (default: build/<filter name>)")
    sizer.add_argument("--synth", help="synthesis record to read (default: build/<filter name>/synth.json)")
    sizer.add_argument("--limits", default="signoff/ecg_lpf.limits.toml")
    sizer.add_argument("--lut", help="table folder (default: the design file's size.lut)")
    sizer.set_defaults(run=_size)

    tables = commands.add_parser("lut", help="sweep gm/ID tables of the low-voltage MOSFETs in ngspice")
    tables.add_argument("--limits", default="signoff/ecg_lpf.limits.toml")
    tables.add_argument("--out", default="build/lut")
    tables.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    tables.set_defaults(run=_lut)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design_file.DesignError, synth.SynthError, kitrules.KitRuleError) as error:
        print(f"erisc: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
