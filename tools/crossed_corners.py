#!/usr/bin/env python3
# Crossed corners of the block benches, written to doc/crossed_corners.md by `make crossed`.

import datetime
import json
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossed"
CONFIG = BUILD / "crossed.toml"
RESULTS = BUILD / "results.json"
RECORD = ROOT / "doc" / "crossed_corners.md"
WORKERS = 2

# Shortest bench of each block, longest first so that the two workers finish together
BENCHES = ["drvenergy", "modechange", "onres", "edges", "tune", "pkdet", "powerup", "cmp"]
SKIPPED = ["pa", "staircase", "chip"]

# Name, process, temperature, supply step in percent, resistors and capacitors
CROSSINGS = [
    ("ss_cold_supply_high", "ss", 0, 5, "high"),
    ("ss_cold_passives_low", "ss", 0, -5, "low"),
    ("ff_hot_supply_low", "ff", 70, -5, "low"),
    ("ff_cold_supply_high", "ff", 0, 5, "low"),
    ("ff_cold_supply_low", "ff", 0, -5, "low"),
    ("ff_cold_passives_high", "ff", 0, 5, "high"),
]

VDD = 0.9
VDD2 = 1.8


def crossing_corners():
    corners = []
    for name, process, temp, step, passives in CROSSINGS:
        scale = 1 + step / 100
        supply = round(VDD2 * scale, 4)
        corners.append({
            "name": name, "process": process, "vdd": round(VDD * scale, 4), "temp": temp,
            "res": passives, "cap": passives, "params": {"vdd2": supply, "vdrv": supply},
        })
    return corners


# TOML writer

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML for {value!r}")


def table_text(header, entries):
    lines = [header] + [f"{key} = {value_text(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


# Configuration

def read(path):
    with open(ROOT / path, "rb") as stream:
        return tomllib.load(stream)


def figure_bench(row):
    return row["figure"].rpartition(".")[0]


def build_config():
    design = read("signoff/lynsa.toml")
    limits = read("signoff/lynsa.limits.toml")
    core = read("signoff/core.toml")

    # The core's own configuration judges onres.array_pf, so its row comes along too.
    rows = [row for source in (limits, design, core) for row in source.get("spec", []) if figure_bench(row) in BENCHES]
    benches = [bench for bench in design["bench"] if bench["name"] in BENCHES]
    if missing := sorted(set(BENCHES) - {bench["name"] for bench in benches}):
        sys.exit(f"signoff/lynsa.toml has no bench {', '.join(missing)}")

    parts = [f"kind = {value_text(limits['kind'])}\nkit = {value_text(limits['kit'])}\n"]
    parts += [table_text("[[corner]]", corner) for corner in limits["corner"] + crossing_corners()]
    parts.append(table_text("[models]", design["models"]))
    parts.append(table_text("[library]", design["library"]))
    parts += [table_text("[[cell]]", cell) for cell in design.get("cell", [])]
    parts += [table_text("[[bench]]", bench) for bench in benches]
    parts += [table_text("[[spec]]", row) for row in rows]

    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(parts))
    subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT, check=True)
    return design, rows


# Runs

def run_one(bench, corner):
    folder = BUILD / "runs" / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner]
    start = time.monotonic()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "stdout.txt").write_text(process.stdout + process.stderr)

    # Each run of a bench empties the folder of the one before, so keep its deck and log.
    spec = ROOT / "build" / "signoff" / f"{CONFIG.stem}.sim.{bench}" / "spec"
    for name in ("values.csv", "table.md"):
        if (spec / name).exists():
            shutil.copy(spec / name, folder / name)
    run = spec / bench / corner
    if run.is_dir():
        shutil.copytree(run, folder / "run", dirs_exist_ok=True)
    result = parse(bench, corner, process, seconds)
    cells = folder / "run" / "cells.spice"
    result["extracted"] = cells.exists() and "lynsa_core" not in result["netlist"] and bool(
        re.search(r"^\.subckt lynsa_core ", cells.read_text(), re.M | re.I))
    return result


def parse(bench, corner, process, seconds):
    text = process.stdout + process.stderr
    result = {"bench": bench, "corner": corner, "seconds": seconds, "exit": process.returncode,
              "figures": {}, "rows": {}, "fault": "", "netlist": ""}

    summary = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)
    if summary:
        for name, number in re.findall(r"(\w+)=([-+0-9.eE]+|none)(?=,|$)", summary.group(1)):
            result["figures"][name] = number
        if not result["figures"]:
            result["fault"] = summary.group(1)
    else:
        lines = [line for line in text.strip().splitlines() if line.strip()]
        result["fault"] = lines[-1] if lines else f"signoff sim exited {process.returncode} and printed nothing"

    for name, status, detail in re.findall(r"^row (\w+), ([^:]+): (.*)$", text, re.M):
        result["rows"][name] = (status, detail)

    if "Not a sign-off. Schematic of" in text:
        result["netlist"] = re.search(r"Schematic of ([^;]+);", text).group(1)
    return result


def run_all():
    work = queue.Queue()
    for bench in BENCHES:
        work.put(bench)
    results = []
    lock = threading.Lock()

    def worker():
        while True:
            try:
                bench = work.get_nowait()
            except queue.Empty:
                return
            for corner, *_ in CROSSINGS:
                result = run_one(bench, corner)
                with lock:
                    results.append(result)
                    state = "failed" if result["fault"] else f"exit {result['exit']}"
                    print(f"{bench} {corner}: {state}, {result['seconds']:.0f} s", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


# Record

def verdict(status):
    if status.startswith("met"):
        return "holds"
    if status.startswith("missed"):
        return "fails"
    return status


def crossing_table():
    lines = ["| Crossing | Process | Temperature | VDD | VDD2 and VDRV | Resistors and capacitors |", "|---|---|---|---|---|---|"]
    for corner in crossing_corners():
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']} C | {corner['vdd']} V "
                     f"| {corner['params']['vdd2']} V | {corner['res']} |")
    return lines


def bench_table(bench, rows, results):
    corners = [corner for corner, *_ in CROSSINGS]
    found = {result["corner"]: result for result in results if result["bench"] == bench}
    lines = ["| Figure | Row | Limit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]

    names = list(dict.fromkeys(name for corner in corners if corner in found for name in found[corner]["figures"]))
    bench_rows = [row for row in rows if figure_bench(row) == bench]
    for row in bench_rows:
        quantity = row["figure"].rpartition(".")[2]
        if quantity not in names:
            names.append(quantity)

    for name in names:
        own = [row for row in bench_rows if row["figure"].rpartition(".")[2] == name] or [None]
        for row in own:
            cells = []
            for corner in corners:
                result = found.get(corner)
                if result is None or result["fault"]:
                    cells.append("run failed")
                    continue
                value = result["figures"].get(name, "none")
                if row is not None and row["name"] in result["rows"]:
                    value += ", " + verdict(result["rows"][row["name"]][0])
                cells.append(value)
            limit = "" if row is None else limit_text(row)
            label = "" if row is None else row["name"] + (" (specified at " + ", ".join(row["corners"]) + ")" if "corners" in row else "")
            lines.append(f"| {name} | {label} | {limit} | " + " | ".join(cells) + " |")
    return lines


def names_text(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def pending_rows():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    open_rows = {key.rpartition(":")[2] for key in keys if key.startswith("lynsa:spec:")}
    return open_rows, {key.removeprefix("crossed_") for key in keys if key.startswith("crossed_")}


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return " and ".join(words)


def design_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "layout", "benches", "spice", "signoff"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return {"commit": commit, "dirty": bool(dirty)}


def write_record(design, rows, run):
    results, commit, dirty = run["results"], run["commit"], run["dirty"]
    started, seconds = datetime.datetime.fromisoformat(run["started"]), run["seconds"]
    drawn = [cell["name"] for cell in design.get("cell", []) if cell.get("layout")]
    project = design["library"]["cells"]
    schematic = [cell for cell in project if any(cell in result["netlist"] for result in results)]
    runs = len(results)
    broken = [result for result in results if result["fault"]]

    lines = [
        "Generated by `make crossed` (tools/crossed_corners.py). Do not edit.",
        "",
        "# Crossed corners of the block benches",
        "",
        "The specification's corners (tt, ss_cold, ss_hot and ff_hot) hold process, temperature, supply and passives "
        "together in the directions that usually go along. Here each block's shortest bench runs once at the crossings "
        "that the specification's ranges also allow, where slow or fast devices meet the other end of the supply, the "
        "temperature or the passives. These runs are outside continuous integration and do not change the locked corners.",
        "",
        f"The run started on {started:%Y-%m-%d at %H:%M} UTC at commit {commit}"
        + (" with uncommitted changes to the design" if dirty else "")
        + f" and took {seconds / 60:.0f} minutes for {runs} runs, two at a time. "
        f"Each run is `signoff sim build/crossed/crossed.toml BENCH --corner CROSSING`. "
        f"The core ({', '.join(drawn)}) is simulated from its extracted layout, as in the sign-off configuration, "
        f"and the other blocks from their schematics ({', '.join(schematic) if schematic else 'none reported'}).",
        "",
        "## Crossings",
        "",
        "VDD2 and the driver rail VDRV move with VDD, and the ratio VDD2/VDD stays at 2.00 at every crossing, "
        "because the locked corners already take the ratio to the ends of its 1% (1.98 at ss_hot and 2.02 at ff_hot). "
        "The slow devices at 0 C and 5% low supply with high passives are the locked ss_cold, so that crossing is run "
        "with low passives instead, and it is also the crossing of slow devices against low passives. "
        "The fast devices meet high passives at 0 C and 5% high supply, where they are fastest.",
        "",
        *crossing_table(),
        "",
        "## Benches",
        "",
        "The benches and their rows are copied from the sign-off configuration. The row of the core's own configuration "
        "on the array capacitance comes along, because it takes a figure of onres. No row of the specification's limits "
        "takes a figure of these benches. A row that the specification sets at fewer corners is still shown against its "
        "limit at every crossing, and says where it is specified. A cell gives the figure as printed and whether its row "
        "holds there. The whole-circuit benches pa, staircase and chip were not run, because each takes 10 to 30 minutes "
        "a corner.",
        "",
    ]

    for bench in BENCHES:
        own = [result for result in results if result["bench"] == bench]
        total = sum(result["seconds"] for result in own)
        netlists = [cell for cell in project if any(cell in result["netlist"] for result in own)]
        extracted = any(result["extracted"] for result in own)
        words = f"The {len(own)} runs took {total / 60:.1f} minutes"
        if netlists:
            words += f", with {names_text(netlists)} from {'its schematic' if len(netlists) == 1 else 'their schematics'}"
        if extracted:
            words += (" and" if netlists else ", with") + " the core from its extracted layout"
        lines += [f"### {bench}", "", words + ".", ""]
        lines += bench_table(bench, rows, results)
        faults = [result for result in results if result["bench"] == bench and result["fault"]]
        if faults:
            lines.append("")
            lines += [f"At {result['corner']} the run failed: {result['fault']}" for result in faults]
        lines.append("")

    pending, pending_crossed = pending_rows()
    order = {(bench, corner): index for index, (bench, corner) in
             enumerate((bench, corner) for bench in BENCHES for corner, *_ in CROSSINGS)}
    failing = []
    for result in sorted(results, key=lambda result: order[result["bench"], result["corner"]]):
        if result["fault"]:
            failing.append(f"- {result['bench']} at {result['corner']}: the run failed, so every row of the bench fails there.")
            continue
        for row in rows:
            if figure_bench(row) != result["bench"]:
                continue
            status, detail = result["rows"].get(row["name"], ("not measured", "no figure"))
            if not status.startswith("met"):
                figure = detail.split(" (")[0]
                mark = ""
                if row["name"] in pending:
                    mark = " (on the pending list)"
                elif row["name"] in pending_crossed:
                    mark = " (on the pending list as a crossed-corner miss)"
                failing.append(f"- {row['name']} at {result['corner']}: {figure} against {limit_text(row)}{mark}")

    lines += ["## Failing rows", "",
              "Rows marked as on the pending list are already open at the specification's corners. "
              "Those marked as a crossed-corner miss hold at the specification's corners and are listed "
              "for the crossing alone. The others are not on that list.", ""]
    lines += failing or ["Every row holds at every crossing."]
    lines.append("")
    RECORD.write_text("\n".join(lines))
    print(f"{RECORD}: {runs} runs, {len(broken)} failed to run, {len(failing)} failing rows")


def main():
    design, rows = build_config()

    # With --record the doc is written again from the last run's results, without simulating.
    if sys.argv[1:] == ["--record"]:
        run = json.loads(RESULTS.read_text())
    else:
        run = design_state() | {"started": datetime.datetime.now(datetime.timezone.utc).isoformat()}
        start = time.monotonic()
        run["results"] = run_all()
        run["seconds"] = time.monotonic() - start
        RESULTS.write_text(json.dumps(run, indent=1))
    write_record(design, rows, run)

    # The record is written either way, and a bench that could not run still fails the target.
    if any(result["fault"] for result in run["results"]):
        sys.exit(1)


if __name__ == "__main__":
    main()
