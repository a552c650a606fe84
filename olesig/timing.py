"""CPU time of the whole modulator: the conversion deck, cut to a number of clock cycles, run alone at tt."""

import argparse
import os
import pathlib
import re
import resource
import sys

from olesig.testmode import TestModeError, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 25e-9
CLOCK_START = 5e-9
CELLS = ("ct_ota", "ct_integrator", "sc_ota", "sc_integrator", "comparator", "clock_gen")


class TimingError(ValueError):
    pass


def cut_deck(text, cycles, library, netlists, root):
    """The deck with the kit's tt section, the cell netlists, $ROOT filled in and .tran stopped after cycles."""
    if cycles < 1:
        raise TimingError("at least one cycle")
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise TimingError("the deck has no title line")
    if sum(1 for line in lines if re.match(r"\.tran\s", line, re.I)) != 1:
        raise TimingError("the deck needs exactly one .tran line")

    stop = CLOCK_START + cycles * PERIOD
    body = []
    skipping = False
    for line in lines[1:]:
        if re.match(r"\.control\b", line, re.I):
            skipping = True
        elif re.match(r"\.endc\b", line, re.I):
            skipping = False
        elif re.match(r"\.end\b", line, re.I):
            break
        elif not skipping:
            line = re.sub(r"^\.tran\s+(\S+)\s+\S+", lambda match: f".tran {match.group(1)} {stop:.6g}", line,
                          flags=re.I)
            # An included file that names $ROOT (the sequencer's library) is inlined with the path filled in
            include = re.match(r"\.include\s+\$ROOT/(\S+)", line, re.I)
            if include and (pathlib.Path(root) / include.group(1)).is_file():
                body.append((pathlib.Path(root) / include.group(1)).read_text().replace("$ROOT", str(root)))
            else:
                body.append(line.replace("$ROOT", str(root)))

    return "\n".join([
        lines[0] + f" (cut to {cycles} cycles for timing)",
        f".lib {library} tt",
        ".temp 27",
        ".param vdd=1.8 vin=0",
        *[f".include {path}" for path in netlists],
        *body,
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=pathlib.Path, default=ROOT / "benches" / "conversion.sp")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "timing")
    args = parser.parse_args(argv)

    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
        "libs.tech" / "combined" / "sky130.lib.spice"
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    try:
        for path in [args.deck, library, *netlists]:
            if not path.is_file():
                raise TimingError(f"{path}: missing")
        deck = cut_deck(args.deck.read_text(), args.cycles, library, netlists, ROOT)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    # The runner starts ngspice inside the folder, so a relative folder would be looked up twice
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        run_ngspice(deck, args.out, "timing")
    except TestModeError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cycles = {args.cycles}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / args.cycles:.2f}")
    print(f"load_average = {os.getloadavg()[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
