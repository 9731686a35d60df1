"""Wall time of each bench in a sign-off run"""

import argparse
import sys
from pathlib import Path


class BenchTimeError(ValueError):
    """A sign-off folder whose runs cannot be timed."""


def run_seconds(folder):
    """From the start of a run (its command file) to the end of its log or of its post script's log."""
    start = folder / "run.log.cmd"
    ends = [folder / "run.log", folder / "post.log"]
    if not start.is_file() or not ends[0].is_file():
        raise BenchTimeError(f"{folder} lacks run.log.cmd or run.log")
    end = max(path.stat().st_mtime for path in ends if path.is_file())
    seconds = end - start.stat().st_mtime
    if seconds < 0:
        raise BenchTimeError(f"{folder} ends before it starts")
    return seconds


def bench_times(spec):
    """Runs, summed seconds and the longest run of every bench under a sign-off's spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise BenchTimeError(f"no folder {spec}")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise BenchTimeError(f"{bench} holds no run")
        seconds = {run.name: run_seconds(run) for run in runs}
        longest = max(seconds, key=seconds.get)
        found[bench.name] = {"runs": len(runs), "seconds": sum(seconds.values()), "longest": longest,
                             "longest_seconds": seconds[longest]}
    if not found:
        raise BenchTimeError(f"{spec} holds no bench")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the wall time of each bench of a sign-off run")
    parser.add_argument("folder", help="the sign-off's output folder, such as build/signoff/opamp")
    args = parser.parse_args(argv)
    try:
        found = bench_times(Path(args.folder) / "spec")
    except (BenchTimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bench times in {args.folder}, each run from its command file to its last log")
    for name, entry in found.items():
        print(f"  {name}: {entry['runs']} runs, {entry['seconds']:.0f} s in all, longest {entry['longest']} "
              f"{entry['longest_seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
