import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from julock import flow
from julock.spice import SimulationError, child_cpu, environment_file, figure, run_bench

MINUTES = 60


def run_flow(work, log):
    command = [str(ROOT / "flow" / "run.sh"), str(work)]
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"the flow ran past {MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise SimulationError(f"the flow failed (exit {done.returncode}); see {log}")


def main():
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    start_wall, start_cpu = time.monotonic(), child_cpu()
    run_flow(work, folder / "flow.log")
    wall, cpu = time.monotonic() - start_wall, child_cpu() - start_cpu

    reports, logs, _ = flow.folders(work)
    routed = flow.route_violations(flow.read(logs / "5_2_route.log"))
    listed = flow.drc_entries(flow.read(reports / "5_route_drc.rpt"))
    if listed != routed:
        raise flow.ReportError(f"the router's log leaves {routed} violations but its report lists {listed}")
    layout = flow.read(reports / "6_routed.rpt")
    unrouted = flow.unrouted_nets(layout)
    timing = {}
    for corner in flow.CORNERS:
        text = flow.read(reports / f"6_corner_{corner}.rpt")
        timing[corner] = (flow.corner_worst(text, corner), *flow.corner_slack(text, corner))
    core_area = flow.core_area(layout)
    cells = flow.cell_count(flow.read(logs / "6_report.log"))

    # the reports are read, so only the final GDS and database stay
    flow.prune(work)
    (folder / "flow.log").unlink()

    figure("violations", routed + unrouted)
    figure("drc_violations", routed)
    figure("unrouted_nets", unrouted)
    for corner in flow.CORNERS:
        worst, setup, hold = timing[corner]
        figure(f"slack_{corner}_ns", worst)
        figure(f"setup_{corner}_ns", setup)
        figure(f"hold_{corner}_ns", hold)
    figure("cells", cells)
    figure("core_area_um2", core_area)
    figure("flow_wall_s", wall)
    figure("flow_cpu_s", cpu)


if __name__ == "__main__":
    run_bench("flow", main)
