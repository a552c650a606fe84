"""Run times of a sign-off: one run a folder, from its first command file to the last file that it wrote."""

import argparse
import pathlib
import sys


class RunTimeError(RuntimeError):
    pass


def run_times(root):
    """Seconds of every run folder below root, keyed by the folder's path relative to root."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise RunTimeError(f"{root}: no such folder")
    times = {}
    for command in sorted(root.rglob("*.log.cmd")):
        folder = command.parent
        key = str(folder.relative_to(root))
        if key in times:
            continue
        files = [path for path in folder.iterdir() if path.is_file()]
        start = min(path.stat().st_mtime for path in files if path.name.endswith(".log.cmd"))
        end = max(path.stat().st_mtime for path in files)
        times[key] = end - start
    if not times:
        raise RunTimeError(f"{root}: no run folders")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="sign-off output folders")
    args = parser.parse_args(argv)
    total, longest, count = 0.0, (0.0, ""), 0
    try:
        for folder in args.folders:
            for name, seconds in run_times(folder).items():
                total += seconds
                count += 1
                longest = max(longest, (seconds, f"{folder.name}/{name}"))
    except (OSError, RunTimeError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print(f"runs = {count}")
    print(f"run_time_sum_s = {total:.0f}")
    print(f"run_time_sum_h = {total / 3600:.2f}")
    print(f"run_time_max_s = {longest[0]:.0f} ({longest[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
