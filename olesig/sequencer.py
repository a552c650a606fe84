"""Sequencer benches in Icarus: the reset test and the self-checking testbench around the real-number model."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "olesig_sequencer.sv"
MODEL = ROOT / "model" / "olesig_model.sv"
RESET_BENCH = ROOT / "tb" / "olesig_sequencer_reset_tb.sv"
MODEL_BENCH = ROOT / "tb" / "olesig_sequencer_tb.sv"

# The model testbench prints this many failures and counts the rest
REPORTED = 40


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """Integer name = value lines, each of the given names present exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise BenchError(f"{line.strip()!r} is not a count")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def finished(text):
    if not re.search(r"\$finish called", text):
        raise BenchError("the simulation did not reach $finish")


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


def simulate(name, sources, work, defines=()):
    """Compile with Icarus and run; the log text, or BenchError when either step fails."""
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-o", str(image)]
    compile_command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    compiled = subprocess.run(compile_command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", str(image)], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"vvp failed on {name} ({status}); see {log}")
    finished(text)
    return text


def reset_test(work, sequencer=SEQUENCER, defines=()):
    text = simulate("reset", [RESET_BENCH, sequencer], work, defines)
    values = figures(text, ["reset_checks", "reset_unknown_outputs"])
    if values["reset_checks"] == 0:
        raise BenchError("the reset test sampled no outputs")
    return values


def model_bench(work, sequencer=SEQUENCER):
    text = simulate("model", [MODEL_BENCH, MODEL, sequencer], work)
    values = figures(text, ["failures"])
    lines = failure_lines(text)
    if len(lines) != min(values["failures"], REPORTED):
        raise BenchError(f"{len(lines)} failures printed for a count of {values['failures']}")
    return values["failures"], lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, or build/sequencer)")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        reset = reset_test(work)
        failures, lines = model_bench(work)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
