"""Numerical settings check of the macro benches."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each setting tightens one thing once against the benches' own settings
SETTINGS = {
    "base": {},
    "half_step": {"pace_ghz": 3.2},
    "trtol": {"option": "trtol=1", "patience": 3},
    "reltol": {"option": "reltol=1e-4", "patience": 3},
}

FIGURE = re.compile(r"^(\S+) (\S+)(?: (\S+))?: (.*)$")


def apply_setting(copy, deck, setting):
    """Write one setting into a copy of the project: a faster pacer or one more .option line."""
    if "pace_ghz" in setting:
        pacer = copy / "bench" / "pacer.inc"
        text = pacer.read_text()
        changed = re.sub(r"^\.param pace_ghz=\S+", f".param pace_ghz={setting['pace_ghz']}", text, flags=re.M)
        if changed == text:
            raise RuntimeError(f"{pacer} sets no pace_ghz")
        pacer.write_text(changed)
    if "option" in setting:
        path = copy / deck
        lines = path.read_text().splitlines()
        lines.insert(1, f".option {setting['option']}")
        path.write_text("\n".join(lines) + "\n")

    # Give a tighter tolerance more time: at fs_cold the pattern takes over 85 minutes with trtol = 1
    if "patience" in setting:
        config = copy / "signoff" / "edram.toml"
        config.write_text(f"patience = {setting['patience']}\n" + config.read_text())


def figures_line(output, bench):
    """The one line of figures that signoff sim prints for a bench and corner."""
    found = [line for line in output.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if not found:
        raise RuntimeError(f"signoff printed no figures for {bench}")
    return found[0].split(": ", 1)[1]


def run(bench, deck, corner, at, name, setting, folder):
    copy = folder / name
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    apply_setting(copy, deck, setting)
    subprocess.run(["make", "layout"], cwd=copy, check=True, capture_output=True)
    command = ["signoff", "sim", "signoff/edram.toml", bench, "--corner", corner]
    if at:
        command += ["--at", at]
    print(f"numerics: {bench} at {corner} {at or ''}, setting {name}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return figures_line(result.stdout, bench)


def main():
    parser = argparse.ArgumentParser(description="Run one macro bench at its own and at tightened numerical settings.")
    parser.add_argument("bench")
    parser.add_argument("--deck", required=True, help="the bench's deck, relative to the project")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", default="", help="as for signoff sim, for example vdd=3.6")
    parser.add_argument("--settings", default=",".join(SETTINGS), help="comma-separated names of " + ", ".join(SETTINGS))
    parser.add_argument("--keep", help="folder for the copies and logs (default: a temporary one)")
    options = parser.parse_args()
    names = options.settings.split(",")
    unknown = [name for name in names if name not in SETTINGS]
    if unknown:
        parser.error("unknown settings: " + ", ".join(unknown))
    folder = Path(options.keep or tempfile.mkdtemp(prefix="numerics-"))
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in names:
        try:
            line = run(options.bench, options.deck, options.corner, options.at, name, SETTINGS[name], folder)
        except RuntimeError as error:
            line, failed = f"failed: {error}", True
        print(f"{options.bench} {options.corner} {options.at} {name}: {line}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
