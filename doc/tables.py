"""Prints the datasheet's table of figures by corner, in Markdown, from a sign-off run (make tables).

It reads signoff/reudsm.toml (and the limits file it includes) for each row's figure, limit and unit, and
build/signoff/reudsm/spec/values.csv, which `signoff run` (make test) writes, for the values. A row with mismatch
samples shows its worst sample at each corner. Rows that were not measured show a dash. The table it prints is pasted
into doc/datasheet.md and the README, which say so and name the run.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def rows():
    config = tomllib.loads((ROOT / "signoff" / "reudsm.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def values(path):
    found = {}
    with open(path) as f:
        for entry in csv.DictReader(f):
            corner = entry["where"].split()[0]
            found.setdefault((entry["row"], corner), []).append(float(entry["value"]))
    return found


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "reudsm" / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"tables: {path} is missing; run make test first")
    measured = values(path)
    print("| row | figure | limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        limit = " ".join(part for part in (f">= {row['min']:g}" if "min" in row else "",
                                           f"<= {row['max']:g}" if "max" in row else "") if part)
        unit = row.get("unit", "")
        cells = []
        for corner in CORNERS:
            got = measured.get((row["name"], corner))
            if not got:
                cells.append("-")
                continue
            worst = max(got) if "max" in row and "min" not in row else min(got)
            cells.append(f"{worst:.4g}" + (f" ({len(got)} samples, worst)" if len(got) > 1 else ""))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {row['figure']} | {limit} {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
