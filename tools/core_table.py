#!/usr/bin/env python3
"""Print a Markdown table of each row's figure on the schematic and on the extracted core.

Usage: core_table.py CONFIG.toml SCHEMATIC_VALUES.csv EXTRACTED_VALUES.csv

Both csv files are the spec/values.csv that signoff leaves: the schematic one from signoff sim
--schematic --samples 0 (make schematic), the extracted one from signoff run. Figures are
compared at the nominal corners; rows judged over mismatch samples add the worst sample of the
extracted run in a note. The difference is flagged where it exceeds 10 % of the row's limit.
"""
import csv
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


def values(path):
    found = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            if line["value"] == "":
                continue
            found.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    return found


def spec_rows(path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    with open(path, "rb") as f:
        config = tomllib.load(f)
    rows = []
    for included in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        rows += spec_rows(included)
    return rows + config.get("spec", [])


def limit(spec):
    if "max" in spec:
        return f"at most {spec['max']:g}", spec["max"]
    if "min" in spec:
        return f"at least {spec['min']:g}", spec["min"]
    return "reported", None


def number(value):
    return f"{value:.4g}"


def main(config_path, schematic_path, extracted_path):
    rows = spec_rows(config_path)
    schematic, extracted = values(schematic_path), values(extracted_path)
    print("| Row | Limit | Unit | Corner | Schematic | Extracted | Difference | Over 10 % of limit |")
    print("|---|---|---|---|---|---|---|---|")
    notes = []
    for spec in rows:
        name = spec["name"]
        if name not in extracted and name not in schematic:
            continue
        text, bound = limit(spec)
        for corner in CORNERS:
            s, e = schematic.get(name, {}).get(corner), extracted.get(name, {}).get(corner)
            if s is None and e is None:
                continue
            diff = e - s if s is not None and e is not None else None
            flag = ""
            if diff is not None and bound is not None:
                flag = "yes" if abs(diff) > 0.1 * abs(bound) else "no"
            print(f"| {name} | {text} | {spec.get('unit', '')} | {corner} | "
                  f"{number(s) if s is not None else 'not run'} | {number(e) if e is not None else 'not run'} | "
                  f"{number(diff) if diff is not None else ''} | {flag} |")
        samples = [(where, v) for where, v in extracted.get(name, {}).items() if "sample" in where]
        if samples:
            where, worst = max(samples, key=lambda item: abs(item[1]))
            notes.append(f"{name}: worst of {len(samples)} mismatch samples on the extracted core "
                         f"{number(worst)} {spec.get('unit', '')} ({where})")
    for note in notes:
        print(f"\n{note}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
