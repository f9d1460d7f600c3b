import argparse
import json
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/polar_gauge.toml")
BENCHES = ("function", "line", "testpin", "loop", "por", "startup")
RAMP = "10u"

# name, process, vdd, temp, res and cap (None is nominal)
CROSSINGS = (
    ("ss_1v62_125c", "ss", 1.62, 125, None),
    ("ff_1v62_n40c", "ff", 1.62, -40, None),
    ("ff_1v62_125c", "ff", 1.62, 125, None),
    ("ff_1v98_n40c", "ff", 1.98, -40, None),
    ("sf_1v62_n40c", "sf", 1.62, -40, None),
    ("sf_1v62_125c", "sf", 1.62, 125, None),
    ("fs_1v62_n40c", "fs", 1.62, -40, None),
    ("fs_1v62_125c", "fs", 1.62, 125, None),
    ("ss_1v62_n40c_rclow", "ss", 1.62, -40, "low"),
    ("ss_1v62_125c_rclow", "ss", 1.62, 125, "low"),
    ("ff_1v98_n40c_rchigh", "ff", 1.98, -40, "high"),
    ("ff_1v98_125c_rchigh", "ff", 1.98, 125, "high"),
    ("ff_1v98_n40c_rclow", "ff", 1.98, -40, "low"),
)


def read(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def corner(name, process, vdd, temp, passives):
    entry = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if passives:
        entry |= {"res": passives, "cap": passives}
    return entry


def adapt(row):
    """The row as it is judged at a crossing, and what was taken out of it."""
    changes = {"row": row["name"], "corners": row.get("corners", []), "samples": row.get("samples", 0)}
    if row.get("statistic", "worst") != "worst":
        return None, changes | {"left_out": row["statistic"]}
    kept = {key: value for key, value in row.items() if key not in ("samples", "corners", "at")}
    at = row.get("at", {})
    if other := sorted(set(at) - {"ramp", "temp", "vdd"}):
        sys.exit(f"make_config: row {row['name']} sets {', '.join(other)}, which the crossings do not handle")
    if "ramp" in at:
        ramps = at["ramp"] if isinstance(at["ramp"], list) else [at["ramp"]]
        if RAMP not in ramps:
            sys.exit(f"make_config: row {row['name']} has no {RAMP} ramp")
        kept["at"] = {"ramp": RAMP}
        changes["ramps"] = ramps

    # every crossing fixes temp and vdd, and a row's own values would override them
    changes["dropped"] = {name: at[name] for name in ("temp", "vdd") if name in at}
    return kept, changes


# toml output
def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(header, entries):
    return [header, *(f"{key} = {value(part)}" for key, part in entries.items()), ""]


def config_path(example):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", type=Path, help=f"configuration to write, for example {example}")
    return parser.parse_args().config


def sign_off():
    """The sign-off configuration, its locked limits and their corners by name."""
    project = read(CONFIG)
    limits = read(Path(project["include"]))
    return project, limits, {entry["name"]: entry for entry in limits["corner"]}


def write(config, lines, plan):
    """The configuration, and beside it the .json that the table script reads."""
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text("\n".join(lines))
    config.with_suffix(".json").write_text(json.dumps({"config": str(config)} | plan, indent=1) + "\n")


def head(project, limits):
    lines = [f"kind = {value(limits['kind'])}", f"kit = {value(limits['kit'])}", ""]
    lines += table("[models]", limits["models"])
    lines += table("[library]", project["library"])
    for entry in project.get("cell", []):
        lines += table("[[cell]]", entry)
    if "spice" in project:
        lines += table("[spice]", project["spice"])
    return lines


def main():
    config = config_path("build/crossings/crossings.toml")

    project = read(CONFIG)
    limits_path = Path(project["include"])
    limits = read(limits_path)

    # locked rows first, then the project's own
    sources = [(row, "locked") for row in limits.get("spec", [])] + [(row, "own") for row in project.get("spec", [])]
    chosen, record = [], []
    for row, origin in sources:
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES:
            continue
        kept, changes = adapt(row)
        record.append(changes | {"origin": origin})
        if kept is not None:
            chosen.append(kept)

    lines = head(project, limits)
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += table("[[corner]]", corner(name, process, vdd, temp, passives))
    for entry in project["bench"]:
        if entry["name"] in BENCHES:
            lines += table("[[bench]]", entry)

    # one row a crossing, so that signoff gives every crossing its own verdict
    rows = []
    for row in chosen:
        for name, *_ in CROSSINGS:
            split = dict(row) | {"name": f"{row['name']}.{name}", "corners": [name]}
            lines += table("[[spec]]", split)
            rows.append({"name": split["name"], "row": row["name"], "crossing": name, "figure": row["figure"],
                         "unit": row.get("unit", ""), "min": row.get("min"), "max": row.get("max")})

    write(config, lines, {"benches": list(BENCHES), "ramp": RAMP, "crossings": [corner(*entry) for entry in CROSSINGS],
                          "record": record, "rows": rows})


if __name__ == "__main__":
    main()
