import importlib.util
import os
import sys
import tomllib

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))

spec = importlib.util.spec_from_file_location(
    "bias_check_limits", os.path.join(HERE, "..", "..", "bias", "scripts", "check_limits.py"))
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)


# Conditions that a row sweeps only where its `at` says so: every name that
# some row's `at` uses, and every default condition but the corner
def swept_names(datasheet, table):
    names = {name for row in table.get("spec", []) for name in (row.get("at") or {})}
    names.update(name for name in datasheet.get("default_conditions", {}) if name != "corner")
    return sorted(names)


def at_values(row):
    return {name: [str(value) for value in values] if isinstance(values, list) else [str(values)]
            for name, values in (row.get("at") or {}).items()}


def left_out_reasons(table, left_out, differences):
    rows = {row["name"] for row in table.get("spec", [])}
    reasons = {}
    for entry in left_out.get("row", []):
        name = entry.get("name")
        if name in reasons:
            differences.append(f"left-out row {name} is named twice")
        if name not in rows:
            differences.append(f"left-out row {name} is not a row of the table")
        if not str(entry.get("reason", "")).strip():
            differences.append(f"left-out row {name} gives no reason")
        reasons[name] = entry.get("reason", "")
    return reasons


# As the bias block's check, with two additions. A row may be left out of the
# datasheet, with a reason, and a row that needs mismatch samples must be,
# because CACE runs the nominal corners only. The summary's status tells a
# stretch row by its display name, so that name must say so.
def compare(datasheet, table, left_out=None):
    differences = []
    corners = [corner["name"] for corner in table.get("corner", [])]
    if bias.condition_values({}, datasheet, "corner") != corners:
        differences.append(f"corners {bias.condition_values({}, datasheet, 'corner')} against {corners}")

    reasons = left_out_reasons(table, left_out or {}, differences)
    swept = swept_names(datasheet, table)

    entries = []
    for parameter_name, parameter in datasheet.get("parameters", {}).items():
        template = parameter["tool"]["ngspice"]["template"]
        bench = template.rsplit(".", 1)[0]
        for figure, entry in (parameter.get("spec") or {}).items():
            entries.append((parameter_name, parameter, bench, figure, entry))
            if bool(entry.get("stretch", False)) != str(entry.get("display", "")).endswith("stretch row"):
                differences.append(f"datasheet entry {parameter_name}.{figure} is marked stretch "
                                   f"{bool(entry.get('stretch', False))} but its display name "
                                   f"{entry.get('display')!r} says otherwise")

    used = set()
    for row in table.get("spec", []):
        if row["name"] in reasons:
            continue
        if "samples" in row:
            differences.append(f"row {row['name']} needs {row['samples']} mismatch samples; "
                               f"name it in the left-out rows")
            continue
        bench, figure = row["figure"].split(".", 1)
        at = at_values(row)
        matches = []
        for index, (parameter_name, parameter, entry_bench, entry_figure, entry) in enumerate(entries):
            if (entry_bench, entry_figure) != (bench, figure):
                continue
            if bias.entry_limits(entry) != bias.row_limits(row):
                continue
            if not bias.entry_gates(entry):
                continue
            if bool(entry.get("stretch", False)) != bool(row.get("stretch", False)):
                continue
            if any(bias.normalise(bias.condition_values(parameter, datasheet, name)) != bias.normalise(values)
                   for name, values in at.items()):
                continue
            if any(len(bias.condition_values(parameter, datasheet, name)) > 1
                   for name in swept if name not in at):
                continue
            matches.append(index)
        if len(matches) != 1:
            differences.append(f"row {row['name']} ({row['figure']}, {bias.row_limits(row)}, at {at}) "
                               f"stands in the datasheet {len(matches)} times")
        used.update(matches)

    for index, (parameter_name, _, bench, figure, entry) in enumerate(entries):
        if index not in used:
            differences.append(f"datasheet entry {parameter_name}.{figure} ({bench}, {bias.entry_limits(entry)}) "
                               f"matches no row of the table")
    return differences


def main(datasheet_path, table_path, left_out_path):
    with open(datasheet_path) as datasheet_file:
        datasheet = yaml.safe_load(datasheet_file)
    with open(table_path, "rb") as table_file:
        table = tomllib.load(table_file)
    with open(left_out_path, "rb") as left_out_file:
        left_out = tomllib.load(left_out_file)
    differences = compare(datasheet, table, left_out)
    for difference in differences:
        print(f"check_limits: {difference}")
    if differences:
        return 1
    held = len(table["spec"]) - len(left_out.get("row", []))
    print(f"check_limits: {datasheet_path} holds {held} rows of {table_path}, "
          f"and {left_out_path} names the other {len(left_out.get('row', []))}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: check_limits.py DATASHEET.yaml LIMITS.toml LEFT_OUT.toml", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3]))
