"""The error budget's configuration and deck against the sign-off's (design review D1).

model/budget.toml keeps pg_mirrors a schematic, so that benches/tempco_budget.sp may read its devices by name;
everything else must stay as signoff/polar_gauge.toml simulates it, and no deck that the sign-off runs may
read a device by name.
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


def test_budget_deck_is_the_tempco_deck_with_the_mirror_currents():
    # every line of the tempco deck is in the budget deck, in order; every line added reads or writes the
    # mirror currents, or is a comment; only the title and the table written differ
    tempco = (ROOT / "benches" / "tempco.sp").read_text().splitlines()
    budget = (ROOT / "benches" / "tempco_budget.sp").read_text().splitlines()
    assert budget[0].startswith("polar_gauge tempco_budget:")
    changed = {"title": (tempco[0], budget[0])}
    for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(a=tempco, b=budget, autojunk=False).get_opcodes():
        if tag == "equal":
            continue
        removed, added = tempco[i1:i2], budget[j1:j2]
        if removed == [tempco[0]]:
            added = added[1:]
            removed = []
        if removed:
            assert len(removed) == 1 and removed[0].startswith("wrdata tempco.dat "), removed
            assert added[0] == removed[0].replace("wrdata tempco.dat ", "wrdata tempco_budget.dat ") + \
                " i1 i2 i3 io ia iv ivo"
            changed["wrdata"] = (removed[0], added[0])
            added = added[1:]
        for line in added:
            # a device read names only pg_mirrors' devices, the one cell that this configuration keeps a schematic
            assert not DEVICE.search(MIRROR_DEVICE.sub("", line)), line
            assert line.startswith("*") or line.startswith("echo ") or MIRROR_COLUMNS.search(line) or \
                MIRROR_DEVICE.search(line), line
    assert set(changed) == {"title", "wrdata"}
