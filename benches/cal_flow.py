#!/usr/bin/env python3
# ============================================================================
# cal_flow.py : stock OpenROAD flow of the calibration logic
# ============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma.flow_reports import FINAL_LOG, configured_corners, flow_figures, timed_corners
from isasigma.tables import MeasurementError, run_folder

DESIGN_CONFIG = ROOT / "rtl" / "flow" / "config.mk"
PLATFORM      = "sky130hd"
DESIGN        = "isasigma_cal"
FLOW_CORES    = "2"


def main():
    folder = run_folder().resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise MeasurementError(f"no stock flow at {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set, so the slow and fast Liberty can't be found")

    # Every output of the flow stays in the run folder.
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(work),
                       NUM_CORES=FLOW_CORES, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}"]

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if done.returncode != 0:
        tail = (folder / "flow.log").read_text().splitlines()[-15:]
        print("\n".join(tail))
        raise MeasurementError(f"the flow stopped with exit {done.returncode}, see {folder / 'flow.log'}")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    wanted = configured_corners(DESIGN_CONFIG)
    timed = timed_corners(logs / FINAL_LOG)
    if sorted(timed) != sorted(wanted):
        raise MeasurementError(f"the final report timed the corners {timed}, not {wanted}")

    figures = flow_figures(logs)
    print(f"flow: {figures['cells']} cells, {figures['area_um2']:.1f} um2 of cells, {elapsed:.0f} s")
    print(f"corners timed: {' '.join(timed)}")
    print(f"slack_ns = {figures['slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"cal_flow: {error}")
