import hashlib
import json
import re
import sys
from pathlib import Path

WORK = Path("build/flow")
LOGS = WORK / "logs/sky130hd/pg_test_ctrl/base"
RESULTS = WORK / "results/sky130hd/pg_test_ctrl/base"
SOURCES = ["rtl/pg_test_ctrl.sv", "flow/config.mk", "flow/pg_test_ctrl.sdc", "flow/run.sh"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def source_digest():
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(Path(name).read_bytes())
    return digest.hexdigest()


def metric(report, key):
    path = LOGS / report
    if not path.is_file():
        fail(f"{path} is missing")
    metrics = json.loads(path.read_text())
    if key not in metrics or metrics[key] is None:
        fail(f"{path} has no {key}")
    return float(metrics[key])


def derate_pct():
    # the sdc that the flow wrote back from its own timing state after the last step
    path = RESULTS / "6_final.sdc"
    if not path.is_file():
        fail(f"{path} is missing")
    factors = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*", line)
        if found:
            factors[found.group(1)] = float(found.group(2))
    if set(factors) != {"early", "late"}:
        fail(f"{path} sets no plain early and late derate")
    return min(100.0 * (1.0 - factors["early"]), 100.0 * (factors["late"] - 1.0))


def main():
    stamp = WORK / "sources.sha256"
    if not stamp.is_file():
        fail(f"{stamp} is missing: run make flow")
    if stamp.read_text().strip() != source_digest():
        fail("the flow's results are older than its sources: run make flow")

    setup = metric("6_report.json", "finish__timing__setup__ws")
    hold = metric("6_report.json", "finish__timing__hold__ws")
    drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
    derate = derate_pct()

    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"derate_pct = {round(derate, 6)}")
    print(f"drc_violations = {drc:.0f}")


if __name__ == "__main__":
    main()
