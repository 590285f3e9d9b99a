#!/usr/bin/env python3
# Tests of the sign-off record

import json
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "Open-loop gain"
at = {temp = [-40, 125]}

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -35
unit = "dBc"
about = "Reference spur"

[[spec]]
name = "gain_stretch"
figure = "amp.gain_db"
min = 30
unit = "dB"
stretch = true
about = "Open-loop gain, stretch goal"

[[fault]]
patch = "tests/faults/short_leg.patch"
fails = "spec:gain"
"""

REPORT = {
    "version": "1.6c",
    "verdict": "OPEN",
    "not_run": [],
    "inputs": {},
    "checks": {
        "spec": {
            "status": "fail",
            "seconds": 12.0,
            "items": [
                {"name": "gain", "status": "pass", "text": "21.5 dB (at least 20) at tt temp=-40"},
                {"name": "spur", "status": "fail", "text": "-30 dBc (at most -35) at ss", "pending": "the spur is open"},
            ],
            "notes": ["stretch row gain_stretch, missed: 21.5 dB (at least 30) at tt temp=-40"],
        },
        "faults": {
            "status": "pass",
            "seconds": 3.0,
            "items": [{"name": "short_leg", "status": "pass", "text": "caught by spec:gain"}],
            "notes": [],
        },
    },
}

VALUES = """row,where,value,unit,netlist
gain,tt temp=-40,21.5,dB,schematic
gain,ss temp=125,43.0,dB,schematic
spur,tt,-40.0,dBc,schematic
spur,ss,-30.0,dBc,schematic
gain_stretch,tt temp=-40,21.5,dB,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain | at least 20 | 21.5 | dB | tt temp=-40 | 21.5 | 43 | met on the schematic |
| Reference spur | at most -35 | -30 | dBc | ss | -40 | -30 | missed on the schematic |
| Open-loop gain, stretch goal | at least 30 | 21.5 | dB | tt temp=-40 | 21.5 | 21.5 | missed on the schematic (stretch) |
"""

failures = 0


def check(name, condition):
    global failures
    print(f"results test: {name}: {'pass' if condition else 'FAIL'}")
    failures += not condition


def make_run(folder, report=REPORT, values=VALUES, table=TABLE):
    folder = pathlib.Path(folder)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    return folder


def refuses(name, action):
    try:
        action()
    except results.RecordError as error:
        check(f"{name} is refused ({error})", True)
        return
    check(f"{name} is refused", False)


with tempfile.TemporaryDirectory() as scratch:
    scratch = pathlib.Path(scratch)
    config_path = scratch / "config.toml"
    config_path.write_text(CONFIG)
    config = results.read_config(config_path)

    # Render a known run
    run = results.read_run(make_run(scratch / "good"))
    text = "\n".join(results.render(config, run, "abc1234", "build/run"))
    check("each point keeps its corner, temperature and value", "| `gain` | ss | 125 |  | 43 | dB | schematic |" in text)
    check("a cold point keeps its sign", "| `gain` | tt | -40 |  | 21.5 | dB | schematic |" in text)
    check("a point at the corner's own temperature", "| `spur` | ss | 125 |  | -30 | dBc | schematic |" in text)
    check("a passed row reads signoff's status and item",
          "| `gain` | schematic (`amp` bench) | at least 20 | 21.5 dB | tt temp=-40 | met on the schematic | pass |" in text)
    check("a pending row reads failed and pending",
          "| `spur` | schematic (`pump` bench) | at most -35 | -30 dBc | ss | missed on the schematic | fail, pending |" in text)
    check("a stretch row has no item", "| missed on the schematic (stretch) | stretch, no item |" in text)
    check("the fault names what it must fail", "| `short_leg` | spec:gain | pass | caught by spec:gain |" in text)
    check("the run's commit is named", "commit abc1234" in text)

    # Refuse broken records
    refuses("a missing report", lambda: results.read_run(scratch / "absent"))
    broken = json.loads(json.dumps(REPORT))
    del broken["checks"]["faults"]
    refuses("a report with no faults section", lambda: results.read_run(make_run(scratch / "no_faults", report=broken)))
    refuses("a value that is no number",
            lambda: results.read_run(make_run(scratch / "garbled", values=VALUES.replace("43.0", "4x3"))))
    refuses("an unknown netlist", lambda: results.read_run(make_run(scratch / "netlist", values=VALUES.replace("ss,-30.0,dBc,schematic", "ss,-30.0,dBc,rc"))))
    refuses("a table with a short line", lambda: results.read_run(make_run(scratch / "table", table=TABLE.replace("| 43 |", ""))))
    no_item = json.loads(json.dumps(REPORT))
    no_item["checks"]["spec"]["items"].pop()
    refuses("a binding row with no item", lambda: results.render(config, results.read_run(make_run(scratch / "no_item", report=no_item)), "abc1234", "x"))

print(f"results test: {failures} failed")
sys.exit(1 if failures else 0)
