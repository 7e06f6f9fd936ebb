#!/usr/bin/env python3
# ============================================================================
# cal_bench.py : calibration logic against the model in Icarus
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma import cal_sim
from isasigma.tables import MeasurementError, run_folder

CASES = ROOT / "tests" / "cases" / "cal_cases.toml"


def main():
    folder = run_folder().resolve()
    names = [case.name for case in cal_sim.read_cases(CASES)]
    results = folder / "cal_results.json"
    results.unlink(missing_ok=True)

    cal_sim.simulate("cal_cases", folder, {"CAL_CASES": str(CASES), "CAL_RESULTS": str(results)})
    lines, unknown = cal_sim.read_case_results(results, names)

    width = max(len(name) for name in names)
    for line in lines:
        verdict = "pass" if line["passed"] else "FAIL"
        print(f"{verdict} {line['name']:<{width}}  expected {line['expected']}  got {line['got']}")
        for problem in line.get("problems", [])[:4]:
            print(f"     {problem}")
    if unknown:
        print(f"unknown after reset: {', '.join(unknown)}")
    print(f"failures = {sum(not line['passed'] for line in lines)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"cal_bench: {error}")
