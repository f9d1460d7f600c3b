from make_config import config_path, head, sign_off, table, write

CORNERS = ("slow", "fast")
DEPTHS = (1.0, 0.6, 0)
LENGTHS = ("10u", "1m")
BENCH = {"name": "brownout", "deck": "benches/brownout.sp"}

# figure, limits and words for the table
ROWS = (
    ("dip_settle", "brownout.dip_err_pct", {"max": 1}, "%",
     "largest deviation of either output from its value before the dip, from 20 us after VDD returns"),
    ("dip_live", "brownout.iref_ua", {"min": 3.75, "max": 6.25}, "uA",
     "reference current at the end of the run: a core left dead by the dip fails here"),
)


def main():
    config = config_path("build/brownout/brownout.toml")

    project, limits, corners = sign_off()

    lines = head(project, limits)
    for name in CORNERS:
        lines += table("[[corner]]", corners[name])
    lines += table("[[bench]]", BENCH)

    # one row a corner and dip, so that signoff gives each its own verdict
    rows = []
    for corner in CORNERS:
        for depth in DEPTHS:
            for length in LENGTHS:
                dip = f"{depth:.1f}".replace(".", "v") + "_" + length
                for name, figure, bounds, unit, about in ROWS:
                    split = f"{name}.{corner}.{dip}"
                    lines += table("[[spec]]", {"name": split, "figure": figure, "about": about, "unit": unit}
                                   | bounds | {"at": {"depth": depth, "length": length}, "corners": [corner]})
                    rows.append({"name": split, "row": name, "corner": corner, "depth": depth, "length": length,
                                 "figure": figure, "unit": unit, "min": bounds.get("min"), "max": bounds.get("max")})

    write(config, lines, {"corners": [corners[name] for name in CORNERS], "rows": rows})


if __name__ == "__main__":
    main()
