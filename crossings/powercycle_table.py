from write_table import arguments, listed, load, record_page, verdicts


def main():
    args = arguments("powercycle_config.py")
    plan, config, report, items = load(args)

    body, unmeasured = verdicts(plan, report, items,
                                lambda row: [f"{row['temp']} C", row["ramp"], row["fall"], row["off"], row["figure"]],
                                lambda row: f"{row['temp']} C, {row['ramp']} ramp, {row['fall']} fall, {row['off']} off")

    corner = plan["corner"]
    drawn = listed(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    failures = sum(line[-1] != "pass" for line in body)
    title = "Power-down runs"
    paragraphs = [
        "Each run powers the whole circuit (the polar_gauge top with the source impedance, loads and test pins of "
        "the startup bench) from zero to 1.62 V in 10 us and lets it settle for 100 us. VDD and VDDS then fall "
        "together to 0 V over the fall time, stay there for the off time, and return on the ramp. The deviation is "
        "the largest departure of either output from its final value (the mean of the last 10 us) from 20 us after "
        "the supply is back at 1.62 V to the end of the run 120 us after it, and the start-up path current is the "
        "largest sum of the currents in VDDS and VSSS over the same window.",
        f"The record is written by ``{args.command}``, which runs signoff {report['version']} as follows:",
    ]
    description = (
        f"The configuration is of kind {config['kind']} and is written into ``{plan['config']}`` by "
        "``crossings/powercycle_config.py`` with the library and cells of the sign-off configuration, so the "
        f"core cells {drawn} are extracted. It runs the startup bench with ``cycle = 1`` at {corner['name']} "
        f"({corner['process']}, {corner['vdd']:g} V, res and cap {corner['res']}) without mismatch, at both ends "
        f"of the temperature range and on both ramps, with one row for each history, on {args.circuit}. signoff's "
        f"verdict on the whole run is {report['verdict']}, and {failures} of {len(body)} items fail."
    )

    header = ["temperature", "ramp", "fall", "off", "figure", "value", "limit", "verdict"]
    lines = record_page(title, paragraphs, args.run, description, header, body, unmeasured)
    args.output.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
