#!/usr/bin/env python3
"""Corner crossings of the block benches."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/avequad.toml"
LIMITS = "signoff/avequad.limits.toml"
BUILD = "build/crossings"
CROSSINGS_CONFIG = f"{BUILD}/crossings.toml"

# Passives follow process at sign-off's three corners; the last two crossings turn them against
# the transistors at those corners' own supply and temperature.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "rc": "high",
     "about": "slow and cold"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125, "rc": "low",
     "about": "fast and hot at low supply"},
    {"name": "ss_rclow", "process": "ss", "vdd": 1.71, "temp": 125, "rc": "low",
     "about": "slow transistors, fast passives"},
    {"name": "ff_rchigh", "process": "ff", "vdd": 1.89, "temp": -40, "rc": "high",
     "about": "fast transistors, slow passives"},
]

# Each block's shortest bench; the ring also runs its band bench, which holds the locked range rows,
# and the v2i and the pump their lock-edge benches (leakage and bias move the kick with the corner).
RUN = {
    "v2i": "bias, v2i",
    "v2ilock": "v2i",
    "ringstart": "ring",
    "ring": "ring",
    "pfd": "pfd",
    "cp": "cp",
    "cplock": "cp",
    "preset": "lpf",
    "div": "div",
    "gilbert": "gilbert",
    "quad": "integ",
    "buffer": "outbuf",
}

NOT_RUN = {
    "cpen": "review case of cp and lpf together; cp's shortest bench is cp",
    "pumpq": "cp driven by the pfd, 3.4 min a run at tt; cp and pfd run their own benches",
    "quadtrim": "integ's longer bench (4.8 min a run at tt against quad's 3.4)",
    "drift": "sweeps the temperature and supply extremes itself; the ring runs ring and ringstart",
    "loop": "the whole transistor loop (12 to 15 CPU-min a run), not a block bench",
    "model": "the loop model on the block benches' figures, not a block bench",
    "logic": "the RTL bench, which has no transistor corner",
    "flow": "the logic's OpenROAD flow, which times its own slow and fast Liberty corners",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_LINE = re.compile(rf"(\w+)\s*=\s*({NUMBER})")
ENTRY = re.compile(rf"(\w+)=(?:({NUMBER})(?:\.\.({NUMBER})(?:\(sigma [^)]*\))?)?|(none))")
BENCH_KEYS = ("deck", "command", "post", "cell", "minutes", "may_fail", "as_printed", "no_corners")


class ParseError(ValueError):
    pass


def parse_summary(text):
    """{figure: (least, greatest) or None} from the text after 'BENCH CORNER: ' of signoff sim."""
    if re.search(r" and \d+ more$", text):
        raise ParseError(f"summary cut short by signoff: {text[-60:]!r}")
    figures = {}
    for word in text.split(", "):
        match = ENTRY.fullmatch(word.strip())
        if not match:
            raise ParseError(f"not 'name=number': {word[:60]!r}")
        name, first, second, none = match.groups()
        if none:
            figures[name] = None
            continue
        low, high = float(first), float(second if second is not None else first)
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ParseError(f"not a finite number: {word[:60]!r}")
        figures[name] = (min(low, high), max(low, high))
    if not figures:
        raise ParseError("no figure")
    return figures


def read_log_figures(run_dir):
    """{figure: (least, greatest)} from the 'name = number' lines of a run folder's logs (the
    lines signoff reads its figures from); raises ParseError when there are none."""
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(run_dir, name)
        if not os.path.exists(path):
            continue
        for line in open(path, errors="replace"):
            match = LOG_LINE.fullmatch(line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    figures = {k: (min(v), max(v)) for k, v in values.items() if all(map(math.isfinite, v))}
    if not figures:
        raise ParseError(f"{run_dir}: no 'name = number' line in its logs")
    return figures


def read_sim_output(output, bench, corner, run_dir=None):
    """Figures of one signoff sim run, or raise ParseError with the run's own fault. When
    signoff cuts the summary short, the figures come from the run folder's logs, which must
    hold every figure the summary names."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ParseError(f"{len(lines)} summary lines for {bench} at {corner}")
    cut = re.search(r" and \d+ more$", lines[0])
    if cut and run_dir is not None:
        shown = parse_summary(lines[0][:cut.start()])
        figures = read_log_figures(run_dir)
        missing = sorted(set(shown) - set(figures))
        if missing:
            raise ParseError(f"{run_dir}: the logs lack {', '.join(missing)}")
        return figures
    try:
        return parse_summary(lines[0])
    except ParseError:
        raise ParseError(lines[0][:300]) from None


def judge(row, values):
    """'met', 'missed' or 'no figure' for a row's (least, greatest) values."""
    if values is None:
        return "no figure"
    low, high = values
    if row.get("min") is not None and low < row["min"]:
        return "missed"
    if row.get("max") is not None and high > row["max"]:
        return "missed"
    # Signoff fails a value inside a lone positive max only by its sign; so does this.
    lone_max = row.get("min") is None and row.get("max") is not None and row["max"] > 0
    decibels = "db" in (row.get("unit", "") + row.get("figure", "")).lower()
    if lone_max and not decibels and not row.get("as_printed"):
        if max(abs(low), abs(high)) > row["max"]:
            return "missed"
    return "met"


def bound(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"≥ {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def load_project(root):
    """Benches, cells and rows of the project's configuration, with each row's source file."""
    with open(os.path.join(root, CONFIG), "rb") as stream:
        config = tomllib.load(stream)
    benches, cells, rows = {}, list(config.get("cell", [])), []
    for path in config["include"]:
        with open(os.path.join(root, path), "rb") as stream:
            part = tomllib.load(stream)
        for entry in part.get("bench", []):
            benches[entry["name"]] = entry
        cells += part.get("cell", [])
        for entry in part.get("spec", []):
            rows.append(dict(entry, locked=path == LIMITS))
    for entry in rows:
        bench_name = entry["figure"].split(".")[0]
        printed = benches.get(bench_name, {}).get("as_printed", [])
        entry["as_printed"] = entry["figure"].split(".", 1)[1] in printed
    return config, benches, cells, rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def crossings_config(config, benches, cells):
    """Text of the generated configuration: the project's benches and cells at the crossings."""
    lines = ["# Generated by benches/crossings.py: the project's benches and cells at the corner",
             "# crossings, without rows. Outside CI; not a sign-off configuration.",
             'kind = "models"', 'kit = "sky130"', "",
             "[models]",
             'no_liberty = "corner crossings of the block benches, judged by benches/crossings.py"']
    for corner in CROSSINGS:
        lines += ["", "[[corner]]", f"name = {toml_value(corner['name'])}",
                  f"process = {toml_value(corner['process'])}", f"vdd = {corner['vdd']!r}",
                  f"temp = {corner['temp']!r}", f"res = {toml_value(corner['rc'])}",
                  f"cap = {toml_value(corner['rc'])}"]
    for entry in benches.values():
        lines += ["", "[[bench]]", f"name = {toml_value(entry['name'])}"]
        lines += [f"{key} = {toml_value(entry[key])}" for key in BENCH_KEYS if key in entry]
    for entry in cells:
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    lines += ["", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in config["library"].items()]
    lines += ["", "[spice]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in config.get("spice", {}).items()]
    return "\n".join(lines) + "\n"


def extracted_text(extracted):
    """The sentence that says which cells the runs simulated from their layout."""
    if not extracted:
        return "Every block ran as its schematic."
    names = ", ".join(f"`{name}`" for name in extracted)
    if len(extracted) == 1:
        return (f"The drawn cell ({names}) ran as its extracted netlist, and the other blocks as "
                f"schematics.")
    return f"The drawn cells ({names}) ran as their extracted netlists, and the other blocks as schematics."


def run_one(root, bench, corner, minutes):
    """One signoff sim run: (figures or None, fault text or '', CPU seconds, run folder)."""
    out = f"{BUILD}/{bench}.{corner}"
    command = ["signoff", "sim", CROSSINGS_CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", out]
    log_path = os.path.join(root, BUILD, f"{bench}.{corner}.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)

        # Stop the run's own process group well after signoff's own time-out would have.
        def stop():
            try:
                os.killpg(process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        limit_s = minutes * 90 + 120
        timer = threading.Timer(limit_s, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    with open(log_path) as log:
        output = log.read()
    if process.returncode < 0:
        return None, f"stopped after {limit_s / 60:.0f} min", cpu_s, out
    try:
        figures = read_sim_output(output, bench, corner,
                                  os.path.join(root, out, "spec", bench, corner))
    except ParseError as error:
        return None, str(error), cpu_s, out
    if process.returncode != 0:
        return None, f"signoff sim exited with {process.returncode}", cpu_s, out
    return figures, "", cpu_s, out


def git(root, *args):
    return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True,
                          check=True).stdout


def changed_files(root, config, benches, chosen):
    """Files the runs read that differ from the commit: cells, configuration, decks, posts."""
    paths = ["spice", CONFIG, *config["include"]]
    for name in chosen:
        paths += [benches[name]["deck"]] if "deck" in benches[name] else []
        paths += [word for key in ("post", "command") if key in benches[name]
                  for word in benches[name][key].split()
                  if os.path.exists(os.path.join(root, word))]
    lines = git(root, "status", "--porcelain", "--untracked-files=all", "--", *paths)
    return sorted({line[3:] for line in lines.splitlines() if line.strip()})


def cell(row, values):
    if values is None:
        return "no figure"
    low, high = values
    text = f"{low:.5g}" if low == high else f"{low:.5g} .. {high:.5g}"
    if row is None or row.get("corners") or row.get("samples"):
        return text
    verdict = judge(row, values)
    if verdict == "missed":
        verdict = "**missed**" if not row.get("stretch") else "missed (stretch)"
    return f"{text} {verdict}"


def table_lines(results, rows, chosen):
    """Markdown table lines and the list of failures (bench, figure, row, crossing, text)."""
    names = [corner["name"] for corner in CROSSINGS]
    lines = ["| Bench | Figure | Row | Bound | " + " | ".join(names) + " |",
             "|---" * (4 + len(names)) + "|"]
    failures = []
    for bench in chosen:
        runs = {corner: results.get((bench, corner)) for corner in names}
        figures = []
        for corner in names:
            found = runs[corner]
            if found and found["figures"]:
                figures += [name for name in found["figures"] if name not in figures]
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench
                      and not row.get("samples")]
        for row in bench_rows:
            if (figure := row["figure"].split(".", 1)[1]) not in figures:
                figures.append(figure)
        broken = {corner: run["fault"] for corner, run in runs.items() if run and run["fault"]}
        missing = [corner for corner, run in runs.items() if run is None]
        for corner, fault in broken.items():
            failures.append((bench, "", "", corner, f"run failed: {fault}"))
        for corner in missing:
            failures.append((bench, "", "", corner, "not run"))
        if broken or missing:
            lines.append(f"| {bench} | (run) | | | "
                         + " | ".join("failed" if corner in broken else "not run"
                                      if corner in missing else "ran" for corner in names)
                         + " |")
        for figure in figures:
            judged = [row for row in bench_rows if row["figure"] == f"{bench}.{figure}"] or [None]
            for row in judged:
                values = [runs[corner]["figures"].get(figure) if runs[corner]
                          and runs[corner]["figures"] else None for corner in names]
                label, limit = "", ""
                if row is not None:
                    label = row["name"] + (" (stretch)" if row.get("stretch") else "")
                    if row.get("corners"):
                        label += f" ({', '.join(row['corners'])} only, not judged)"
                    limit = bound(row)
                lines.append(f"| {bench} | {figure} | {label} | {limit} | "
                             + " | ".join(cell(row, value) for value in values) + " |")
                if row is None or row.get("corners") or row.get("stretch"):
                    continue
                for corner, value in zip(names, values):
                    if corner in broken or corner in missing:
                        continue
                    verdict = judge(row, value)
                    if verdict != "met":
                        shown = "" if value is None else (f"{value[0]:.5g}" if value[0] == value[1]
                                                          else f"{value[0]:.5g} .. {value[1]:.5g}")
                        failures.append((bench, figure, f"{row['name']} {bound(row)}", corner,
                                         f"{verdict} {shown}".strip()))
    return lines, failures


def document(results, rows, record, chosen, benches_left):
    names = [corner["name"] for corner in CROSSINGS]
    table, failures = table_lines(results, rows, chosen)
    total_cpu = sum(run["cpu_s"] for run in results.values())
    changed = record["changed"]
    lines = ["# Corner crossings", "",
             f"Generated by `benches/crossings.py` (`make crossings`) from the run of commit "
             f"{record['commit']} started {record['date']}. Do not edit it by hand.", ""]
    if changed:
        lines += ["The work tree differed from that commit in these files, which the run used: "
                  + ", ".join(f"`{path}`" for path in changed) + ".", ""]
    lines += [
        "Each block's shortest bench was run once with `signoff sim --samples 0` at four corners "
        "that sign-off does not hold, outside CI, from the generated configuration "
        f"`{CROSSINGS_CONFIG}` (the benches and cells of `{CONFIG}` with these corners and no "
        "rows). The script judges the locked limits and the project's own rows that hold at "
        "every corner against the printed figures. A figure printed more than once is shown as "
        "its least and greatest value. Rows held at named corners only are shown and not judged, "
        "mismatch rows are left out, and stretch rows gate nothing. "
        f"{extracted_text(record['extracted'])} "
        f"{len(results)} runs took {total_cpu / 60:.1f} CPU-min in all, at most "
        f"{record['jobs']} at a time.", "",
        "| Crossing | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |",
        "|---|---|---|---|---|"]
    lines += [f"| {corner['name']} ({corner['about']}) | {corner['process']} | {corner['vdd']:g} | "
              f"{corner['temp']:g} | {corner['rc']} |" for corner in CROSSINGS]
    lines += ["", "## Figures", ""] + table + ["", "## Failures", ""]
    if failures:
        lines += ["| Bench | Figure | Row | Crossing | Result |", "|---|---|---|---|---|"]
        lines += [f"| {bench} | {figure} | {row} | {corner} | {text} |"
                  for bench, figure, row, corner, text in failures]
    else:
        lines += ["Every run gave its figures and met every judged row."]
    lines += ["", "## Runs", "",
              "| Bench | Block | " + " | ".join(f"{name} (CPU s)" for name in names) + " |",
              "|---" * (2 + len(names)) + "|"]
    for bench in chosen:
        block = RUN[bench]
        cpu = [results.get((bench, name)) for name in names]
        lines.append(f"| {bench} | {block} | "
                     + " | ".join(f"{run['cpu_s']:.0f}" if run else "not run" for run in cpu)
                     + " |")
    lines += ["", "Benches not run:", "", "| Bench | Reason |", "|---|---|"]
    lines += [f"| {bench} | {reason} |" for bench, reason in benches_left.items()]
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings")
    parser.add_argument("document", help="the Markdown file to write (doc/crossings.md)")
    parser.add_argument("-j", type=int, default=2, help="runs at a time (default 2)")
    parser.add_argument("--bench", action="append", default=[],
                        help="run only these benches (the rest are listed as left out)")
    args = parser.parse_args()

    # Check the bench lists against the configuration
    config, benches, cells, rows = load_project(ROOT)
    unlisted = [name for name in benches if name not in RUN and name not in NOT_RUN]
    unknown = [name for name in RUN if name not in benches]
    if unlisted or unknown:
        raise SystemExit(f"crossings: benches neither run nor listed as not run: {unlisted}; "
                         f"not in the configuration: {unknown}")
    chosen = args.bench or list(RUN)
    if stray := [name for name in chosen if name not in RUN]:
        raise SystemExit(f"crossings: {stray} is not a crossings bench; they are {list(RUN)}")
    benches_left = {name: reason for name, reason in NOT_RUN.items() if name in benches}
    benches_left.update({name: "left out of this run by --bench" for name in RUN
                         if name not in chosen})

    # Write the crossings configuration and check it
    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)
    with open(os.path.join(ROOT, CROSSINGS_CONFIG), "w") as stream:
        stream.write(crossings_config(config, benches, cells))
    subprocess.run(["signoff", "validate", CROSSINGS_CONFIG], cwd=ROOT, check=True)
    record = {
        "commit": git(ROOT, "rev-parse", "--short", "HEAD").strip(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "changed": changed_files(ROOT, config, benches, chosen),
        "jobs": args.j,
        "extracted": [entry["name"] for entry in cells if "extracted" in entry],
    }

    # Run every bench at every crossing, args.j at a time
    jobs = [(bench, corner["name"]) for bench in chosen for corner in CROSSINGS]
    results = {}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {pool.submit(run_one, ROOT, bench, corner, benches[bench]["minutes"]):
                   (bench, corner) for bench, corner in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            bench, corner = futures[future]
            figures, fault, cpu_s, out = future.result()
            results[(bench, corner)] = {"figures": figures, "fault": fault, "cpu_s": cpu_s}
            state = fault or f"{len(figures)} figures"
            print(f"crossings: [{done}/{len(jobs)}] {bench} at {corner}: {state}, "
                  f"{cpu_s:.0f} s CPU ({out})", flush=True)

    # Write the record
    text, failures = document(results, rows, record, chosen, benches_left)
    with open(os.path.join(ROOT, args.document) if not os.path.isabs(args.document)
              else args.document, "w") as stream:
        stream.write(text)
    total_cpu = sum(run["cpu_s"] for run in results.values())
    print(f"crossings: {len(jobs)} runs, {total_cpu / 60:.1f} CPU-min, "
          f"{(time.monotonic() - started) / 60:.1f} min wall; {len(failures)} failures; "
          f"wrote {args.document}")
    for bench, figure, row, corner, result in failures:
        print(f"crossings: FAIL {bench} {figure} {row} at {corner}: {result}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
