import argparse
import json
import os
import sys
import textwrap
import tomllib
from pathlib import Path

ANALYSIS = Path("doc/crossings_analysis.rst")
DIPS = Path("doc/brownout.rst")


def wrap(text, first="", rest=""):
    return textwrap.fill(text, 100, initial_indent=first, subsequent_indent=rest, break_on_hyphens=False)


def fail(message):
    sys.exit(f"write_table: {message}")


def number(value):
    return f"{value:.5g}"


def limit(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if row["max"] is not None:
        return f"at most {number(row['max'])}{unit}"
    return f"at least {number(row['min'])}{unit}"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def as_list(value):
    return value if isinstance(value, list) else [value]


def names(rows):
    return listed(f"``{row}``" for row in rows)


def simple_table(header, body):
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def show(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, show(header), rule, *map(show, body), rule]


def record_page(title, opening, run, description, header, body, unmeasured):
    """A record's page: the opening paragraphs, the signoff command, the configuration and the table."""
    lines = [title, "~" * len(title), ""]
    for paragraph in opening[:-1]:
        lines += [wrap(paragraph), ""]
    lines += [wrap(opening[-1]) + ":", "", f"    {run}", "", wrap(description), ""]
    lines += simple_table(header, body) + [""]
    if unmeasured:
        lines += ["signoff's reason for each item that has no value:", ""]
        lines += [wrap(entry, "* ", "  ") for entry in unmeasured] + [""]
    return lines


def crossing_words(corner):
    passives = f", res and cap {corner['res']}" if "res" in corner else ""
    return f"``{corner['name']}``: {corner['process']}, {corner['vdd']:g} V, {corner['temp']} C{passives}"


def notes(plan):
    record, lines = plan["record"], []
    typical = [entry["row"] for entry in record if entry["corners"] == ["tt"]]
    own_temp = [entry["row"] for entry in record if "temp" in entry.get("dropped", {})]
    own_vdd = [entry["row"] for entry in record if "vdd" in entry.get("dropped", {})]
    ramps = [entry["row"] for entry in record if len(entry.get("ramps", [])) > 1]
    sampled = [entry["row"] for entry in record if entry["samples"] and "left_out" not in entry]
    left_out = [entry for entry in record if "left_out" in entry]

    lines.append("The rows are those of the locked limits, and the project's own rows of the sign-off configuration, "
                 "whose bench is one of those above. Their limits are unchanged. A row's own list of corners is dropped, "
                 "so it is judged at every crossing, and the row is split into one row a crossing. signoff then gives "
                 "each crossing its own verdict, and a bench that crashes at one crossing fails only there.")
    if typical:
        lines.append(f"The specification binds {names(typical)} at the typical corner alone. They are judged here at "
                     "every crossing to show how far each figure moves, and a miss of these rows alone breaks no "
                     "requirement.")
    if own_temp:
        temps = sorted({temp for entry in record for temp in as_list(entry.get("dropped", {}).get("temp", []))})
        lines.append(f"The rows {names(own_temp)} set their own temperatures ({listed(map(str, temps))} C) in the "
                     "sign-off. These are dropped here, because they would override the temperature of the crossing.")
    if own_vdd:
        lines.append(f"The rows {names(own_vdd)} set their own supply in the sign-off, which is dropped here for the same reason.")
    if ramps:
        lines.append(f"The start-up rows {names(ramps)} run at ``ramp = {plan['ramp']}`` only.")
    if sampled:
        lines.append(f"The rows {names(sampled)} are judged over mismatch samples in the sign-off and on one run without "
                     "mismatch here.")
    for entry in left_out:
        lines.append(f"``{entry['row']}`` is left out, because its {entry['left_out']} statistic needs mismatch samples.")
    return lines


def arguments(script):
    parser = argparse.ArgumentParser()
    parser.add_argument("plan", type=Path, help=f"the .json that {script} wrote beside the configuration")
    parser.add_argument("report", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True, help="the make command, for the document")
    parser.add_argument("--run", required=True, help="the signoff command inside it")
    parser.add_argument("--circuit", help="the circuit that the record was made on, for the document")
    return parser.parse_args()


def load(args):
    plan = json.loads(args.plan.read_text())
    config = tomllib.loads(Path(plan["config"]).read_text())
    if not args.report.is_file():
        fail(f"{args.report} was not written, so the run did not finish")
    report = json.loads(args.report.read_text())

    # a check that could not run at all voids the table; a row that could not run is a failure in it
    for name, check in report["checks"].items():
        broken = [item for item in check["items"] if item["name"] == "run" and item["status"] == "error"]
        if broken:
            fail(f"check {name} did not run: {broken[0]['text']}")
    if "spec" not in report["checks"]:
        fail("the report holds no spec check")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    return plan, config, report, items


def verdicts(plan, report, items, columns, place):
    body, unmeasured = [], []
    for row in plan["rows"]:
        item = items.get(row["name"])
        if item is None:
            fail(f"signoff gave no verdict for {row['name']}")
        value = report["figures"].get(f"spec.{row['name']}")
        body.append([*columns(row), "none" if value is None else number(value), limit(row), item["status"]])
        if value is None:
            unmeasured.append(f"{place(row)}: {item['text']}")
    return body, unmeasured


def main():
    args = arguments("make_config.py")
    plan, config, report, items = load(args)

    body, unmeasured = verdicts(plan, report, items,
                                lambda row: [row["crossing"], row["row"], row["figure"]],
                                lambda row: f"``{row['crossing']}``, ``{row['row']}``")

    extraction = {"c": "capacitance only", "rc": "resistance and capacitance"}
    drawn = {}
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn.setdefault(extraction.get(cell.get("parasitics"), "no parasitics"), []).append(cell["name"])
    core = listed(f"{listed(cells)} ({words})" for words, cells in drawn.items())
    failures = sum(line[-1] != "pass" for line in body)
    title = "Crossings of the supply, temperature and process ranges"
    opening = [
        "The three locked sign-off corners move process, supply, temperature and the passives together, from tt "
        "to slow and to fast. The crossings are the other combinations that the ranges of the specification "
        "allow. This page runs the shortest bench of every block once at each crossing and gives every figure "
        "with signoff's own verdict, failures included. It is not part of CI.",
        f"The page is written by ``{args.command}``, which runs signoff {report['version']} as follows:",
    ]
    description = (
        f"The configuration is of kind {config['kind']} and is written into ``{plan['config']}`` by "
        "``crossings/make_config.py`` from the sign-off configuration and the locked limits. "
        f"It runs the benches {listed(plan['benches'])} once at each crossing with no mismatch, on the extracted "
        f"core cells {core} and the schematic of every other block. signoff's verdict on the whole run "
        f"is {report['verdict']}, and {failures} of {len(body)} items fail."
    )

    lines = [title, "=" * len(title), ""]
    lines += [wrap(opening[0]), "", wrap(opening[1]) + ":", "", f"    {args.run}", "", wrap(description), ""]
    lines += ["Crossings", "---------", "", *(f"* {crossing_words(corner)}" for corner in plan["crossings"]), ""]
    lines += ["Rows", "----", ""]
    for paragraph in notes(plan):
        lines += [wrap(paragraph), ""]
    lines += ["Results", "-------", "", *simple_table(["crossing", "row", "figure", "value", "limit", "verdict"], body), ""]
    if unmeasured:
        lines += ["Items without a value", "---------------------", "", "signoff's reason for each item that has no value:", ""]
        lines += [wrap(entry, "* ", "  ") for entry in unmeasured] + [""]

    # the analysis of the misses is written by hand and kept beside the page
    lines += [f".. include:: {os.path.relpath(ANALYSIS, args.output.parent)}", ""]

    # the supply-dip record has its own run and file, and closes the page
    lines += ["Supply dips", "-----------", ""]
    lines += [wrap("The whole circuit is also taken through dips of its supply at the slow and fast corners. "
                   "That record is written by ``make brownout`` and is kept in its own file, included here."), ""]
    lines += [f".. include:: {os.path.relpath(DIPS, args.output.parent)}", ""]
    args.output.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
