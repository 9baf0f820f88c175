# ---------------------------------------------------------------------------
# probe.py  runner of the simulation cost probe
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

from erisc.post import probe as post

ROOT = Path(__file__).resolve().parent.parent
LOOP = ROOT / "probe" / "loop.sp"
CELLS = ("miller_ota_a.spice", "tgate.spice")

DECK = "probe.sp"

MODELS = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio_tt"),
)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

SAVE = ".save v(V1) v(V2)"

# ---------------------------------------------------------------------------
# variants
# ---------------------------------------------------------------------------

# Steps are counted per clock period. Without a maximum step ngspice takes
# the smaller of the step and a fiftieth of the run, which is the step itself
# in any run longer than two periods, and the step is the bound written for
# the gap check in either case. KLU is compiled into ngspice-45 but is
# used only when asked for, so save runs on Sparse 1.3.
FINEST = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"
TIGHT  = ".options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-17"
LOOSE  = ".options abstol=1e-10 vntol=1e-5"
STRICT = ".options reltol=1e-5 chgtol=1e-16"
KLU    = ".options klu"

# variant           edge   steps  max steps  lines
VARIANTS = {
    "reference":   ("10n", 1000,  1000,      (SAVE, FINEST)),
    "tight":       ("10n", 400,   400,       (SAVE, TIGHT)),
    "plain":       ("10n", 100,   None,      ()),
    "save":        ("10n", 100,   None,      (SAVE,)),
    "klu":         ("10n", 100,   None,      (SAVE, KLU)),
    "breakpoints": ("1u",  100,   None,      (SAVE,)),
    "loose":       ("10n", 100,   None,      (SAVE, LOOSE)),
    "step":        ("10n", 40,    None,      (SAVE,)),
    "fast":        ("10n", 40,    None,      (SAVE, KLU, LOOSE)),
    "strict":      ("10n", 40,    None,      (SAVE, KLU, STRICT)),
}


class ProbeError(Exception):
    """A run that can't be set up."""


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ProbeError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise ProbeError(f"{models}: no ngspice folder of the kit")
    return models


def spiceinit(models):
    lines = ["set ng_nomodcheck", "set num_threads=1", "set numdgt=17", "set norefvalue"]
    lines += [f"osdi {models / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def deck(netlists, variant, periods, models):
    if variant not in VARIANTS:
        raise ProbeError(f"unknown variant {variant!r} (known: {', '.join(VARIANTS)})")
    if periods < 1:
        raise ProbeError(f"periods {periods} is not a positive count")
    netlists = Path(netlists).resolve()
    for name in CELLS:
        if not (netlists / name).is_file():
            raise ProbeError(f"{netlists / name}: no cell netlist")
    edge, step, max_step, lines = VARIANTS[variant]
    title, body = LOOP.read_text().split("\n", 1)

    tran = "tran $&tstep $&tstop"
    if max_step is not None:
        tran += " 0 $&tmax"

    text = [title, f"* variant {variant}, {periods} periods, tt, 27 C", ""]
    text += [f".lib {models / 'models' / library} {section}" for library, section in MODELS]
    text += [f".include {models / 'models' / 'sg13g2_bondpad.lib'}", ".temp 27", ".option seed=1", ""]
    text += [f".param periods = {periods}", f".param edge = {edge}", ""]
    text += [f".include {netlists / name}" for name in CELLS]
    text += ["", body.rstrip(), "", f"* variant {variant}", *lines, ""]
    text += [
        ".control",
        "set num_threads=1",
        f"echo \"periods $&periods\" > {post.SETUP}",
        f"echo \"period_s $&period\" >> {post.SETUP}",
        f"echo \"sample_s $&sample\" >> {post.SETUP}",
        f"echo \"tone_hz $&ftone\" >> {post.SETUP}",
        "let tstop = periods * period",
        f"let tstep = period / {step}",
        *([f"let tmax = period / {max_step}"] if max_step is not None else []),
        f"echo \"max_step_s $&{'tstep' if max_step is None else 'tmax'}\" >> {post.SETUP}",
        tran,
        f"wrdata {post.RECORD} v(V1) v(V2)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

def write(netlists, variant, periods, out):
    models = kit_models()
    text = deck(netlists, variant, periods, models)
    out = Path(out)
    if (out / DECK).exists():
        raise ProbeError(f"{out / DECK} exists, and every run needs its own folder")
    out.mkdir(parents=True, exist_ok=True)
    (out / DECK).write_text(text)
    (out / ".spiceinit").write_text(spiceinit(models))
    return out / DECK


def run(out):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(Path(out) / post.LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erisc.probe", description="simulation cost probe of a two-integrator loop")
    parser.add_argument("--netlists", required=True, help="folder holding miller_ota_a.spice and tgate.spice")
    parser.add_argument("--variant", required=True, choices=sorted(VARIANTS))
    parser.add_argument("--periods", required=True, type=int, help="clock periods to simulate")
    parser.add_argument("--out", required=True, help="run folder, one per run")
    parser.add_argument("--tight", help="run folder of the tight reference, for the deviation figures")
    args = parser.parse_args(argv)

    try:
        write(args.netlists, args.variant, args.periods, args.out)
    except ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2
    code = run(args.out)
    if code != 0:
        print(f"probe: ngspice exit {code}, see {Path(args.out) / post.LOG}", file=sys.stderr)
        return 1
    return post.main([args.out] + (["--tight", args.tight] if args.tight else []))


if __name__ == "__main__":
    sys.exit(main())
