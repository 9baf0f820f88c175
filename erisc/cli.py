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
from erisc import netlist
from erisc import synth

LAYOUT_MAIN = Path(__file__).parent / "layout" / "main.py"


def _netlist(args):
    for path in netlist.render_all(args.design, args.out, args.synth):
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
    design = design_file.load(args.design)
    design_file.cell(design, args.cell)

    schematic = Path(args.netlist or f"build/netlist/cells/{args.cell}.spice")
    if not schematic.is_file():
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

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design_file.DesignError, synth.SynthError, kitrules.KitRuleError) as error:
        print(f"erisc: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
