#!/usr/bin/env python3
# ============================================================================
# crossings_table.py : result tables of the crossing runs, as RST
# ============================================================================
#   crossings_table.py RUN_FOLDER
#
# Reads pairs.txt and each run's log and status that scripts/crossings.sh
# leaves in RUN_FOLDER, and prints the table of rows against crossings, the
# spread bench's figures and the table of wall times. A pair without its log
# fails.
import re
import sys
from pathlib import Path

CORNERS = ["ss_3v0_70c", "ff_3v0_70c", "tt_3v3_27c_wcs", "tt_3v3_27c_bcs", "sf_3v6_m20c",
           "ff_3v6_m20c_wcs"]
ROW = re.compile(r"^row (\w+), (met|missed) on the (?:schematic|layout): (\S+) ?(.*?) \((.*?)\) at (\S+)")
UNMEASURED = re.compile(r"^row (\w+), not measured")


def fail(text):
    print(f"crossings_table: error: {text}", file=sys.stderr)
    sys.exit(1)


def list_table(header, lines):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for row in [header] + lines:
        print(f"   * - {row[0]}")
        for cell in row[1:]:
            print(f"     - {cell}")
    print()


def main():
    if len(sys.argv) != 2:
        fail("usage: crossings_table.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    try:
        pairs = [line.split() for line in (folder / "pairs.txt").read_text().splitlines() if line]
    except OSError as error:
        fail(str(error))

    benches, rows, cells, seconds, printed = [], {}, {}, {}, {}
    for bench, corner in pairs:
        if bench not in benches:
            benches.append(bench)
        log = folder / f"{bench}_{corner}.log"
        status = folder / f"{bench}_{corner}.status"
        if not log.exists() or not status.exists():
            fail(f"no log or status for {bench} at {corner}")
        seconds[(bench, corner)] = int(status.read_text().split()[1])
        for line in log.read_text().splitlines():
            if line.startswith(f"{bench} {corner}: "):
                for item in line.split(": ", 1)[1].split(", "):
                    key, _, value = item.partition("=")
                    printed[(bench, key, corner)] = value
            match = ROW.match(line)
            if match:
                name, verdict, value, unit, limit, _ = match.groups()
                limit = limit.replace("at least", "min").replace("at most", "max")
                rows.setdefault(bench, {})[name] = f"{limit} {unit}".strip()
                text = f"{float(value):.3g}"
                cells[(name, corner)] = text if verdict == "met" else f"{text} missed"
                continue
            match = UNMEASURED.match(line)
            if match:
                rows.setdefault(bench, {}).setdefault(match.group(1), "")
                cells[(match.group(1), corner)] = "failed"

    # rows against crossings
    lines = []
    for bench in benches:
        for name, limit in rows.get(bench, {}).items():
            lines.append([name, limit] + [cells.get((name, corner), "not run") for corner in CORNERS])
    list_table(["Row", "Limit"] + CORNERS, lines)

    # figures of the spread bench, which has no row at a crossing
    lines = [[name] + [printed.get(("spread", name, corner), "not run") for corner in CORNERS]
             for name in ("untrimmed_gain", "untrimmed_pedestal")]
    if any(("spread", corner) in seconds for corner in CORNERS):
        list_table(["Spread bench figure"] + CORNERS, lines)

    # wall time of each run
    lines = [[bench] + [str(seconds.get((bench, corner), "-")) for corner in CORNERS]
             for bench in benches]
    list_table(["Bench"] + CORNERS, lines)
    print(f"Total wall time of the runs: {sum(seconds.values())} s")


if __name__ == "__main__":
    main()
