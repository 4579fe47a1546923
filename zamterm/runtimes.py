"""Run times of each bench in a sign-off run folder."""

import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from a run's command file to the last file that it wrote.

    A deck's run starts with run.log.cmd, a command bench's with
    command.log.cmd.
    """
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd")
              if (folder / name).exists()]
    if not starts:
        return None
    start = starts[0]
    stamps = [path.stat().st_mtime for path in folder.iterdir()]
    return max(stamps) - start.stat().st_mtime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec = Path(argv[0] if argv else "build/signoff/zamterm/spec")
    if not spec.is_dir():
        print(f"no run folder {spec}", file=sys.stderr)
        return 1
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        print(f"no bench folders in {spec}", file=sys.stderr)
        return 1

    # report each bench's runs
    status = 0
    print(f"{'bench':10} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench in benches:
        times = [t for t in (run_seconds(run) for run in bench.iterdir()
                             if run.is_dir()) if t is not None]
        if not times:
            print(f"{bench.name:10} no timed runs", file=sys.stderr)
            status = 1
            continue
        print(f"{bench.name:10} {len(times):5d} {max(times):10.1f} "
              f"{sum(times):9.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
