from make_config import config_path, head, sign_off, table, write

CORNER = "slow"
TEMPS = (-40, 125)
RAMPS = ("10u", "1m")
FALLS = ("1u", "10u", "100u", "1m")
OFFS = ("20u", "50u", "200u", "1m", "5m")

# figure, limits and words for the table
ROWS = (
    ("cycle_settle", "startup.settle_err_pct", {"max": 1}, "%",
     "largest deviation of either output from its final value, from 20 us after the supply is back at 1.62 V"),
    ("cycle_path", "startup.kick_na", {"max": 10}, "nA",
     "current in the start-up path from 20 us after the supply is back"),
)


def main():
    config = config_path("build/powercycle/powercycle.toml")

    project, limits, corners = sign_off()
    bench = next(entry for entry in project["bench"] if entry["name"] == "startup")

    lines = head(project, limits)
    lines += table("[[corner]]", corners[CORNER])
    lines += table("[[bench]]", bench)

    # one row a history, so that signoff gives each its own verdict
    rows = []
    for temp in TEMPS:
        for ramp in RAMPS:
            for fall in FALLS:
                for off in OFFS:
                    for name, figure, bounds, unit, about in ROWS:
                        split = f"{name}.t{temp}.r{ramp}.f{fall}.o{off}".replace("-", "m")
                        at = {"cycle": 1, "temp": temp, "ramp": ramp, "fall": fall, "off": off}
                        lines += table("[[spec]]", {"name": split, "figure": figure, "about": about, "unit": unit}
                                       | bounds | {"at": at, "corners": [CORNER]})
                        rows.append({"name": split, "row": name, "temp": temp, "ramp": ramp, "fall": fall, "off": off,
                                     "figure": figure, "unit": unit, "min": bounds.get("min"), "max": bounds.get("max")})

    write(config, lines, {"corner": corners[CORNER], "rows": rows})


if __name__ == "__main__":
    main()
