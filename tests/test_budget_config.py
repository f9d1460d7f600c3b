"""The error budget's configuration and deck against the sign-off's (design review D1).

model/budget.toml keeps pg_mirrors a schematic, so that benches/tempco_budget.sp and benches/tempco_chop_budget.sp
may read its devices by name; everything else must stay as signoff/polar_gauge.toml simulates it, and no deck that
the sign-off runs may read a device by name.
"""

import difflib
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUDGET = ROOT / "model" / "budget.toml"
SIGNOFF = ROOT / "signoff" / "polar_gauge.toml"
DEVICE = re.compile(r"@[a-z]\.", re.IGNORECASE)
MIRROR_COLUMNS = re.compile(r"\b(i1|i2|i3|io|ia|iv|ivo|mi1|mi2|mi3|mio|mia|miv|mivo)\b")
MIRROR_DEVICE = re.compile(r"@m\.xdut\.xmir\.x[a-z0-9]+\.msky130_fd_pr__pfet_01v8_lvt\[id\]")
PAIR_TERM = re.compile(r"\b(pair|pairm|pairt|steer|vt)\b|v\(xdut\.ph[12]\)")


def config(path):
    return tomllib.loads(path.read_text())


def with_limits(path):
    # the sign-off's configuration together with the files it includes
    merged = config(path)
    include = merged.pop("include", None)
    if include:
        for key, value in config(ROOT / include).items():
            if isinstance(value, list):
                merged[key] = merged.get(key, []) + value
            else:
                merged.setdefault(key, value)
    return merged


def test_budget_keeps_pg_mirrors_a_schematic():
    cells = {cell["name"]: cell for cell in config(BUDGET).get("cell", [])}
    assert "pg_mirrors" in config(BUDGET)["library"]["cells"]
    assert "layout" not in cells.get("pg_mirrors", {})
    assert "layout" not in config(BUDGET)["library"]


def test_budget_simulates_the_rest_as_the_signoff_does():
    budget, signoff = config(BUDGET), with_limits(SIGNOFF)
    assert budget["library"] == signoff["library"]
    drawn = [cell for cell in signoff.get("cell", []) if cell["name"] != "pg_mirrors"]
    assert budget.get("cell", []) == drawn
    assert budget["spice"] == signoff["spice"]
    assert budget["corner"] == [corner for corner in signoff["corner"]
                                if corner["name"] in {c["name"] for c in budget["corner"]}]
    assert {corner["name"] for corner in budget["corner"]} >= {"tt", "slow", "fast"}


def test_no_signoff_deck_reads_a_device():
    for bench in with_limits(SIGNOFF)["bench"]:
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
            assert not [line for line in lines if DEVICE.search(line)], bench["deck"]


def added_lines(base, budget, title, table, columns):
    # every line of the base deck is in the budget deck, in order; only the title and the table written differ,
    # and the table gains the columns given; returns the lines added
    base = (ROOT / "benches" / base).read_text().splitlines()
    budget = (ROOT / "benches" / budget).read_text().splitlines()
    assert budget[0].startswith(f"polar_gauge {title}:")
    written = base[[index for index, line in enumerate(base) if line.startswith("wrdata ")][0]]
    changed = {"title"}
    added = []
    for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(a=base, b=budget, autojunk=False).get_opcodes():
        if tag == "equal":
            continue
        removed, lines = base[i1:i2], budget[j1:j2]
        if removed == [base[0]]:
            lines = lines[1:]
            removed = []
        if removed:
            assert removed == [written], removed
            assert lines[0] == " ".join(["wrdata", table, *written.split()[2:], columns])
            changed.add("wrdata")
            lines = lines[1:]
        added += lines
    assert changed == {"title", "wrdata"}
    return added


def test_budget_deck_is_the_tempco_deck_with_the_mirror_currents():
    added = added_lines("tempco.sp", "tempco_budget.sp", "tempco_budget", "tempco_budget.dat",
                        "i1 i2 i3 io ia iv ivo")
    for line in added:
        # a device read names only pg_mirrors' devices, the one cell that this configuration keeps a schematic
        assert not DEVICE.search(MIRROR_DEVICE.sub("", line)), line
        assert line.startswith("*") or line.startswith("echo ") or MIRROR_COLUMNS.search(line) or \
            MIRROR_DEVICE.search(line), line


def test_chopped_budget_deck_is_the_chopped_tempco_deck_with_the_mirror_currents():
    added = added_lines("tempco_chop.sp", "tempco_chop_budget.sp", "tempco_chop_budget",
                        "tempco_chop_budget.dat", "i1 i2 i3 io ia iv ivo pair")
    for line in added:
        assert not DEVICE.search(MIRROR_DEVICE.sub("", line)), line
        assert line.startswith("*") or line.startswith("echo ") or MIRROR_COLUMNS.search(line) or \
            MIRROR_DEVICE.search(line) or PAIR_TERM.search(line), line
    # the averages keep the chopped bench's window of two whole periods
    assert all("from=70u to=110u" in line for line in added if line.lstrip().startswith("meas "))


def test_model_benches_list_every_leaf():
    signoff = with_limits(SIGNOFF)
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    for name in ("model", "model_chop"):
        assert benches[name]["cell"] == signoff["library"]["cells"], name
        assert benches[name]["command"].startswith(".venv/bin/python model/bench.py")
    assert "--chop" in benches["model_chop"]["command"].split()
