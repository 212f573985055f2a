"""Collects the model's long records from the logs of `make model-records`.

Usage: records.py RUN_FOLDER OUTPUT.csv SOURCE
"""
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = 16
RECORDED = re.compile(r"^(code|fc_model_code\d\d_mhz|fc_transistor_mhz|thd_db|thd_\d{3}mvpp_db|thd_\d{5}khz_db) = (\S+)$")
MISSED = re.compile(r"^record (\S+) missed: (.+)$")


class RecordError(Exception):
    pass


def read_log(path):
    if not path.is_file():
        raise RecordError(f"no log {path}")
    figures, missed = {}, {}
    for line in path.read_text().splitlines():
        found = RECORDED.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise RecordError(f"{path}: cannot read {line.strip()!r}") from error
            continue
        found = MISSED.match(line.strip())
        if found:
            missed[found.group(1)] = found.group(2)

    # every code and the row's own figure must be there
    needed = ["code", "thd_db"] + [f"fc_model_code{code:02d}_mhz" for code in range(CODES)]
    absent = [name for name in needed if name not in figures]
    if absent:
        raise RecordError(f"{path} lacks {', '.join(absent)}")
    return figures, missed


def collect(folder):
    rows = []
    for corner in CORNERS:
        figures, missed = read_log(Path(folder) / corner / "command.log")
        rows += [(corner, name, f"{value:.6g}") for name, value in sorted(figures.items())]
        rows += [(corner, name, f"missed: {reason}") for name, reason in sorted(missed.items())]
    return rows


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, output, source = arguments
    try:
        rows = collect(folder)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(output, "w", newline="") as handle:
        handle.write(f"# written by model/records.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "value"])
        writer.writerows(rows)
    missed = [row for row in rows if row[2].startswith("missed")]
    print(f"{len(rows)} figures recorded, {len(missed)} missed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
