"""Time of each bench in the run folders of a sign-off run, for the README's CPU table.

Usage: python3 doc/bench_times.py SPEC [SPEC ...]   (SPEC is a run's spec folder)

A run starts when signoff writes its command file (run.log.cmd or command.log.cmd) and ends
with the last write of its logs (run.log, post.log or command.log). Each run is one
single-threaded process, so with no more runs than cores this is its CPU time.
"""
import os
import sys

STARTS = ("run.log.cmd", "command.log.cmd")
ENDS = ("run.log", "post.log", "command.log")


class TimesError(Exception):
    pass


def run_seconds(folder):
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in STARTS
              if os.path.exists(os.path.join(folder, name))]
    ends = [os.path.getmtime(os.path.join(folder, name)) for name in ENDS
            if os.path.exists(os.path.join(folder, name))]
    if not starts or not ends:
        raise TimesError(f"{folder}: no command file or no log")
    seconds = max(ends) - min(starts)
    if seconds < 0:
        raise TimesError(f"{folder}: its log is older than its command file")
    return seconds


def bench_times(spec):
    """{bench: (runs, total seconds, longest seconds)} for every bench folder under spec."""
    if not os.path.isdir(spec):
        raise TimesError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise TimesError(f"{path} holds no run")
        times[bench] = (len(runs), sum(runs), max(runs))
    if not times:
        raise TimesError(f"{spec} holds no bench")
    return times


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        tables = [(spec, bench_times(spec)) for spec in argv[1:]]
    except TimesError as err:
        print(f"bench_times: {err}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU (min) | Longest run (min) |")
    print("|---|---|---|---|")
    total = 0.0
    for spec, times in tables:
        for bench, (runs, seconds, longest) in times.items():
            total += seconds
            print(f"| {bench} | {runs} | {seconds / 60:.1f} | {longest / 60:.1f} |")
    print(f"| all | | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
