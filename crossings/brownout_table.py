from write_table import arguments, listed, load, record_page, verdicts


def depth_words(depth):
    return f"{depth:g} V"


def main():
    args = arguments("brownout_config.py")
    plan, config, report, items = load(args)

    body, unmeasured = verdicts(plan, report, items,
                                lambda row: [row["corner"], depth_words(row["depth"]), row["length"], row["figure"]],
                                lambda row: f"``{row['corner']}``, {depth_words(row['depth'])}, {row['length']}")

    corners = listed(f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']} C, "
                     f"res and cap {corner['res']})" for corner in plan["corners"])
    drawn = listed(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    failures = sum(line[-1] != "pass" for line in body)
    title = "Supply dip runs"
    paragraphs = [
        "After its power-up pulse pg_por keeps the supply level of that pulse on a small store. When VDDS falls "
        "well below it and the check stack finds VDDS under about two gate voltages, the stored charge empties "
        "the timer node, the done latch clears as at power-up, and a whole new power-up pulse follows when the "
        "supply returns. Droops that stay inside the supply range do not re-arm it, and no branch draws current "
        "from VDDS while the supply is steady.",
        "Each run powers the whole circuit (the polar_gauge top with the source impedance, loads and test pins "
        "of the function bench) from zero to the corner's supply in 10 us, lets it settle for 90 us, and then "
        "takes VDD and VDDS together down to the dip depth with 1 us edges, holds them there for the dip length "
        "and brings them back. The deviation is the largest departure of either output from its mean over the "
        "20 us before the dip, from 20 us after the supply is back to the end of the run 120 us after it. The "
        "reference current is the mean of the last 10 us.",
        f"The record is written by ``{args.command}``, which runs signoff {report['version']} as follows:",
    ]
    description = (
        f"The configuration is of kind {config['kind']} and is written into ``{plan['config']}`` by "
        "``crossings/brownout_config.py`` with the library and cells of the sign-off configuration, so the "
        f"core cells {drawn} are extracted. It runs the brownout bench at {corners}, with one row for each "
        "corner, depth and length. signoff's verdict on the whole run "
        f"is {report['verdict']}, and {failures} of {len(body)} items fail."
    )

    header = ["corner", "depth", "length", "figure", "value", "limit", "verdict"]
    lines = record_page(title, paragraphs, args.run, description, header, body, unmeasured)
    args.output.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
