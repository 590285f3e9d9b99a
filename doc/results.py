#!/usr/bin/env python3
# Record of a sign-off run

import argparse
import csv
import datetime
import hashlib
import json
import pathlib
import subprocess
import sys
import tomllib

OUTPUTS = ["doc/results.md", "doc/datasheet.md", "doc/plots"]
PROSE = ["README.md", "doc/notes", "doc/design_review.rst"]
NETLISTS = {
    "schematic": "schematic",
    "layout": "extracted layout",
    "configured": "the bench's own netlist",
}


class RecordError(Exception):
    pass


def log(text):
    print(f"results: {text}", file=sys.stderr)


def stamp(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise RecordError(f"{where} has no {key}")
    return mapping[key]


# Read the configuration and its included files
def read_config(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(name)
        for key in ("corner", "spec", "bench", "fault"):
            config[key] = other.get(key, []) + config.get(key, [])
    return config


# Read the run's report, table and values
def read_run(folder):
    folder = pathlib.Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise RecordError(f"{report_path} is missing, so there is no sign-off run to record (run signoff run signoff/portile.toml)")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{report_path} is not JSON: {error}")
    for key in ("version", "verdict", "checks", "not_run", "inputs"):
        need(report, key, str(report_path))
    checks = report["checks"]
    for section in ("spec", "faults"):
        check = need(checks, section, f"the checks of {report_path}")
        for key in ("status", "items", "notes"):
            need(check, key, f"the {section} check of {report_path}")
        for item in check["items"]:
            for key in ("name", "status", "text"):
                need(item, key, f"an item of the {section} check of {report_path}")

    values_path = folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise RecordError(f"{values_path} is missing")
    with open(values_path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{values_path} has an unknown header")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise RecordError(f"line {number} of {values_path} has {len(line)} fields, not 5")
        row, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise RecordError(f"line {number} of {values_path} has the value {value!r}, which is no number")
        if netlist not in NETLISTS:
            raise RecordError(f"line {number} of {values_path} names the netlist {netlist!r}, which is not one of {', '.join(NETLISTS)}")
        values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})

    table_path = folder / "spec" / "table.md"
    if not table_path.is_file():
        raise RecordError(f"{table_path} is missing")
    table_lines = table_path.read_text().splitlines()
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if not table_lines or table_lines[0] != header:
        raise RecordError(f"{table_path} has an unknown header")
    table = {}
    for number, line in enumerate(table_lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").replace(r"\|", "\0").split("|")]
        if len(cells) != 8:
            raise RecordError(f"line {number} of {table_path} has {len(cells)} cells, not 8")
        cells = [cell.replace("\0", "|") for cell in cells]
        table[cells[0]] = dict(zip(("limit", "worst", "unit", "where", "least", "greatest", "status"), cells[1:]))

    marker = folder / ".signoff"
    finished = report_path.stat().st_mtime
    started = marker.stat().st_mtime if marker.exists() else finished
    return {"report": report, "values": values, "table": table, "started": started, "finished": finished}


# Split a point as signoff writes it, "ss temp=-40", into its corner and conditions
def split_point(where):
    words = where.split()
    if not words:
        raise RecordError("a value has no corner")
    conditions = {}
    for word in words[1:]:
        if "=" not in word:
            raise RecordError(f"the point {where!r} has the condition {word!r}, which is not NAME=VALUE")
        key, value = word.split("=", 1)
        conditions[key] = value
    return words[0], conditions


def number(value):
    return f"{value:.5g}"


def source_of(figure, netlists, benches):
    bench = figure.split(".")[0]
    if not netlists:
        return f"no figure (`{bench}` bench)"
    kinds = sorted(NETLISTS[word] for word in netlists)
    if figure == "loop.model_error_pct":
        return f"model against the {' and '.join(kinds)} (`loop` bench)"
    if bench == "model":
        return "model, fitted from schematic runs of every block (`model` bench)"
    if bench in benches and benches[bench].get("no_corners") and netlists == {"configured"}:
        if bench == "flow":
            return "routed logic with the kit's parasitics (`flow` bench)"
        return f"logic simulation around the model (`{bench}` bench)"
    return f"{' and '.join(kinds)} (`{bench}` bench)"


# Build the record as lines of Markdown
def render(config, run, commit, folder):
    report = run["report"]
    spec = report["checks"]["spec"]
    faults = report["checks"]["faults"]
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = config.get("spec", [])
    if not rows:
        raise RecordError("the configuration has no [[spec]] row")
    items = {item["name"]: item for item in spec["items"]}
    stretch_notes = {}
    for note in spec["notes"]:
        if note.startswith("stretch row "):
            head, _, text = note[len("stretch row "):].partition(": ")
            name, _, status = head.partition(", ")
            stretch_notes[name] = (status, text)

    lines = ["# Results of the sign-off run", ""]
    lines.append(
        f"This record is generated by `doc/results.py` (`make datasheet`) from `{folder}/report.json` and the run's "
        f"`spec/values.csv` and `spec/table.md`, so you should regenerate it rather than edit it. The run was made on "
        f"commit {commit}. It started at {stamp(run['started'])}, its report was written at {stamp(run['finished'])}, "
        f"and signoff {report['version']} gave it the verdict SIGNOFF {report['verdict']}."
    )
    if report["not_run"]:
        lines.append(f"The run left out the checks {', '.join(report['not_run'])}, so it is no sign-off.")
    lines.append("")
    lines.append("| Check | Status | Time (s) |")
    lines.append("|---|---|---|")
    for name, check in report["checks"].items():
        lines.append(f"| {name} | {check.get('status', 'no status')} | {check.get('seconds', '')} |")
    lines.append("")

    # Rows with their verdicts
    lines += ["## Rows", ""]
    lines.append(
        "Each row's limit, worst figure and status are signoff's own, as its table printed them. The item is the spec "
        "check's verdict on a binding row, and a row listed as open in the pending list stands as pending there. A "
        "stretch row gates nothing and has no item."
    )
    lines.append("")
    lines.append("| Row | Source | Limit | Worst | Where | Status | Item |")
    lines.append("|---|---|---|---|---|---|---|")
    by_row = {}
    for value in run["values"]:
        by_row.setdefault(value["row"], []).append(value)
    known = set()
    for row in rows:
        name = row["name"]
        known.add(name)
        about = (row.get("about") or name)
        if about not in run["table"]:
            raise RecordError(f"the run's table has no line for the row {name} ({about})")
        line = run["table"][about]
        netlists = {value["netlist"] for value in by_row.get(name, [])}
        if row.get("stretch"):
            if name not in stretch_notes:
                raise RecordError(f"the report has no note on the stretch row {name}")
            verdict = "stretch, no item"
        else:
            if name not in items:
                raise RecordError(f"the report has no item for the row {name}")
            item = items[name]
            verdict = item["status"] + (", pending" if item.get("pending") else "") + (", may stand" if item.get("may_stand") else "")
        worst = f"{line['worst']} {line['unit']}".strip() if line["worst"] else ""
        lines.append(f"| `{name}` | {source_of(row.get('figure', ''), netlists, benches)} | {line['limit']} | {worst} | {line['where']} | {line['status']} | {verdict} |")
    lines.append("")

    # Figures at every point
    lines += ["## Figures", ""]
    lines.append(
        "Every value that the run judged, at each corner and temperature. A row that the run did not measure has no "
        "line here, and the reason that the report gave for it follows the table."
    )
    lines.append("")
    lines.append("| Row | Corner | Temperature (°C) | Other conditions | Value | Unit | Netlist |")
    lines.append("|---|---|---|---|---|---|---|")
    for value in run["values"]:
        if value["row"] not in known:
            raise RecordError(f"values.csv holds the row {value['row']}, which the configuration does not have")
        corner, conditions = split_point(value["where"])
        if corner not in corners:
            raise RecordError(f"values.csv names the corner {corner}, which the configuration does not have")
        temperature = conditions.pop("temp", None)
        temperature = number(float(temperature)) if temperature is not None else f"{corners[corner]['temp']}"
        other = ", ".join(f"{key} = {text}" for key, text in conditions.items())
        lines.append(
            f"| `{value['row']}` | {corner} | {temperature} | {other} | {number(value['value'])} | {value['unit']} | {NETLISTS[value['netlist']]} |"
        )
    lines.append("")
    missing = []
    for row in rows:
        if row["name"] in by_row:
            continue
        text = stretch_notes[row["name"]][1] if row.get("stretch") else items[row["name"]]["text"]
        missing.append(f"- `{row['name']}`: {text}")
    if missing:
        lines += ["These rows were not measured:", ""] + missing + [""]
    others = [item for name, item in items.items() if name not in known]
    if others:
        lines += ["The spec check also gave these items:", ""]
        lines += [f"- `{item['name']}`, {item['status']}: {item['text']}" for item in others]
        lines.append("")

    # Faults
    lines += ["## Faults", ""]
    planted = {pathlib.Path(fault.get("patch", "")).stem or fault.get("name", ""): fault for fault in config.get("fault", [])}
    if faults["items"]:
        lines.append("Each planted fault was applied to a copy of the project, and must fail the check that it names.")
        lines.append("")
        lines.append("| Fault | Must fail | Status | Result |")
        lines.append("|---|---|---|---|")
        for item in faults["items"]:
            fault = planted.get(item["name"], {})
            lines.append(f"| `{item['name']}` | {fault.get('fails', 'not in the configuration')} | {item['status']} | {item['text']} |")
    else:
        lines.append("The faults check of this run holds no item.")
    lines.append("")
    notes = faults["notes"] + [note for note in spec["notes"] if not note.startswith("stretch row ")]
    if notes:
        lines += ["## Notes of the run", ""] + [f"- {note}" for note in notes] + [""]
    return lines


# Name the commit that the run was made on, or refuse
def git(*words):
    result = subprocess.run(["git", *words], capture_output=True, text=True)
    if result.returncode:
        raise RecordError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip("\n")


def run_commit(run):
    excluded = [f":(exclude){path}" for path in OUTPUTS]
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", *excluded)
    if changed:
        raise RecordError("the tree has uncommitted changes to tracked files, so no commit names the run:\n" + changed)

    # Step back over commits after the run's start that changed only the records and the prose
    head = git("rev-parse", "--short", "HEAD")
    before = git("rev-list", "-1", f"--before=@{int(run['started'])}", "HEAD")
    if not before:
        raise RecordError("no commit was made before the run started")
    later = git("diff", "--name-only", before, "HEAD", "--", ".", *excluded, *[f":(exclude){path}" for path in PROSE])
    if later:
        raise RecordError(f"commits after the run's start changed {', '.join(later.split())}, so the run is not of commit {head}")
    commit = git("rev-parse", "--short", before)

    # Check the inputs that the run recorded against that commit
    for path, digest in run["report"]["inputs"].items():
        content = subprocess.run(["git", "show", f"{before}:{path}"], capture_output=True).stdout
        if hashlib.sha256(content).hexdigest() != digest:
            raise RecordError(f"the run's input {path} differs from its file at commit {commit}")
    return commit


def main():
    parser = argparse.ArgumentParser(description="Write the record of the last sign-off run")
    parser.add_argument("--run", default="build/signoff/portile", help="the run's folder")
    parser.add_argument("--config", default="signoff/portile.toml")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--name", action="store_true", help="print the run's commit and dates, and write nothing")
    args = parser.parse_args()
    try:
        run = read_run(args.run)
        commit = run_commit(run)
        if args.name:
            print(f"{commit}\t{stamp(run['started'])}\t{stamp(run['finished'])}")
            return 0
        log(f"reading the run in {args.run}, made on commit {commit}")
        lines = render(read_config(args.config), run, commit, args.run)
    except RecordError as error:
        log(f"FAIL: {error}")
        return 1
    pathlib.Path(args.out).write_text("\n".join(lines).rstrip() + "\n")
    log(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
