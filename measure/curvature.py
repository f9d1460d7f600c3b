import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pgmeasure  # noqa: E402
from pgmeasure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/polar_gauge.toml"
SUPPLY_V = 1.8
MAX_TERMS = 3

# the term is kept to the fewest coefficients that leave a third of the 0.3 C row on the typical run
RESIDUAL_GOAL_C = 0.1


def run_bench(folder):
    command = ["signoff", "sim", CONFIG, "tempco", "--corner", "tt", "--samples", "0",
               "--at", f"vdd={SUPPLY_V}", "-j", "1", "--out", str(folder)]
    print(" ".join(command), file=sys.stderr)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim exited with {result.returncode}")

    tables = sorted((folder / "spec" / "tempco").glob("*/tempco.dat"))
    if len(tables) != 1:
        raise MeasureError(f"{folder}: {len(tables)} tempco.dat files, expected one")
    return tables[0]


def fit_terms(temp, fitted_c, count):
    ends = (fitted_c - pgmeasure.TEMP_LOW_C) * (fitted_c - pgmeasure.TEMP_HIGH_C)
    basis = np.stack([ends * (fitted_c - pgmeasure.CURVATURE_MID_C) ** power for power in range(count)], axis=1)
    terms, *_ = np.linalg.lstsq(basis, fitted_c - temp, rcond=None)
    return tuple(float(f"{term:.6g}") for term in terms)


def derive(path):
    table = pgmeasure.sorted_by_temperature(pgmeasure.read_table(path, ["temp", "iptat", "iref"]))
    temp, iptat, iref = table["temp"], table["iptat"], table["iref"]
    fitted_c = pgmeasure.reciprocal_fit(temp, iptat, iref) - pgmeasure.KELVIN_OFFSET

    plain = pgmeasure.reciprocal_fit_error(temp, iptat, iref)
    for count in range(1, MAX_TERMS + 1):
        terms = fit_terms(temp, fitted_c, count)
        residual = pgmeasure.fixed_fit_error(temp, iptat, iref, terms)
        if residual <= RESIDUAL_GOAL_C:
            return terms, plain, residual
    raise MeasureError(f"{MAX_TERMS} terms leave {residual:.3f} C, above {RESIDUAL_GOAL_C} C")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="curvature")
    parser.add_argument("--dat", type=Path, help="tempco.dat of the typical run, instead of running the bench")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "curvature", help="run folder for the bench")
    args = parser.parse_args(argv)

    try:
        path = args.dat if args.dat else run_bench(args.out.resolve())
        terms, plain, residual = derive(path)
    except MeasureError as error:
        print(f"curvature: {error}", file=sys.stderr)
        return 1

    print(f"# {path}: reciprocal fit {plain:.4f} C, with the term {residual:.4f} C")
    print(f"CURVATURE_MID_C = {pgmeasure.CURVATURE_MID_C}")
    print(f"CURVATURE_PER_C = ({', '.join(f'{term:.6e}' for term in terms)},)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
