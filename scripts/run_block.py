import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "maeboostlna.limits.toml"
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def corner_settings(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners)
    raise SystemExit(f"unknown corner {name}; the locked corners are {known}")


def crossing_settings(text):
    """A corner outside the locked set, from 'process,vdd,temp[,res,cap]'."""
    fields = [field.strip() for field in text.split(",")]
    if len(fields) not in (3, 5):
        raise SystemExit(f"crossing {text!r}: give process,vdd,temp or process,vdd,temp,res,cap")
    process, vdd, temp = fields[:3]
    res, cap = fields[3:] if len(fields) == 5 else ("nom", "nom")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SystemExit(f"crossing {text!r}: unknown process {process}")
    for value in (res, cap):
        if value not in ("nom", "high", "low"):
            raise SystemExit(f"crossing {text!r}: res and cap are nom, high or low, not {value}")
    try:
        vdd, temp = float(vdd), float(temp)
    except ValueError:
        raise SystemExit(f"crossing {text!r}: vdd and temp must be numbers")
    name = f"{process}_{vdd:g}V_{temp:g}C_res_{res}_cap_{cap}"
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}


def with_parameters(body, assignments):
    """Put the command-line parameters after the deck's own, so that they win."""
    lines = [f".param {assignment}" for assignment in assignments]
    for index, line in enumerate(body):
        if line.strip().lower().startswith((".control", ".end")):
            return body[:index] + lines + body[index:]
    return body + lines


def corner_header(corner):
    """The kit's model includes for one corner, as signoff writes them."""
    combined = os.path.expandvars(COMBINED)
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap_res = {"nom": "typical", "high": "high", "low": "low"}[res]
    rescap_cap = {"nom": "typical", "high": "high", "low": "low"}[cap]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
        f".include {combined}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return lines


def block_files():
    return sorted(path for path in (ROOT / "spice").glob("*.spice") if path.stem != "maeboostlna")


KIT_DEVICE = re.compile(r"^(X\w+)((?:\s+\S+){4})\s+(sky130_fd_pr__\w+)(.*)$", re.IGNORECASE)


def mismatch_only(text, kept):
    """The block's netlist with mismatch left on the kept devices only, for a seed run on one device group."""
    lines, models, found = [], set(), set()
    for line in text.splitlines():
        match = KIT_DEVICE.match(line)
        if match and match.group(3).startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
            name = match.group(1).upper()
            if name in kept:
                found.add(name)
            else:
                models.add(match.group(3))
                line = f"{match.group(1)}{match.group(2)} quiet_{match.group(3)}{match.group(4)}"
        lines.append(line)
    missing = kept - found
    if missing:
        raise SystemExit(f"no such device in the block: {', '.join(sorted(missing))}")
    # numparam scopes a .param inside a subcircuit, so the kit device below sees no mismatch
    wrappers = []
    for model in sorted(models):
        wrappers += [
            f".subckt quiet_{model} d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0",
            ".param MC_MM_SWITCH=0",
            f"xquiet d g s b {model} l={{l}} w={{w}} nf={{nf}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}",
            ".ends",
        ]
    return "\n".join(wrappers + lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="run one block deck at one locked corner, outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", help="process,vdd,temp[,res,cap], a corner outside the locked set")
    parser.add_argument("--out", default=str(ROOT / "build" / "blocks"))
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, appended as .param")
    parser.add_argument("--mismatch-only", metavar="BLOCK=DEVICE,...",
                        help="mismatch on these MOS devices of one block only, the block's other MOS matched")
    arguments = parser.parse_args()

    deck = Path(arguments.deck)
    corner = crossing_settings(arguments.crossing) if arguments.crossing else corner_settings(arguments.corner)
    folder = Path(arguments.out) / deck.stem / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)

    blocks = block_files()
    if arguments.mismatch_only:
        block, _, devices = arguments.mismatch_only.partition("=")
        source = ROOT / "spice" / f"{block}.spice"
        if source not in blocks or not devices:
            raise SystemExit(f"--mismatch-only {arguments.mismatch_only!r}: give BLOCK=DEVICE,... of a block in spice/")
        kept = {device.strip().upper() for device in devices.split(",") if device.strip()}
        copy = folder / f"{block}.spice"
        copy.write_text(mismatch_only(source.read_text(), kept))
        blocks = [copy if path == source else path for path in blocks]

    title, *body = deck.read_text().splitlines()
    lines = [title, f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    lines += corner_header(corner)
    lines += [f".include {path}" for path in blocks]
    lines += with_parameters(body, arguments.param)
    run = folder / "run.sp"
    run.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [line.strip() for line in result.stdout.splitlines() if FIGURE.match(line)]
    print("\n".join(figures))
    if result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr, re.MULTILINE):
        print(f"ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
