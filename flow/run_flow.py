import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "betrim_readout"
CORES = 2


class FlowError(RuntimeError):
    """The flow did not run through, or left a report that cannot be read."""


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations left by the detailed router: the last count of its log."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the routing log holds no count of violations")
    return int(counts[-1])


def path_slacks(text, delay):
    """(corner, slack in ns) of each path in the final report's report_checks -path_delay DELAY."""
    section = re.search(rf"^finish report_checks -path_delay {delay}\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if not section:
        raise FlowError(f"the final report has no report_checks -path_delay {delay} section")
    paths = []
    for block in re.split(r"^(?=Startpoint: )", section.group(1), flags=re.M)[1:]:
        corner = re.search(r"^Corner: (\S+)$", block, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$", block, re.M)
        if not corner or not slack:
            raise FlowError(f"a path of the {delay} section names no corner or slack")
        try:
            paths.append((corner.group(1), float(slack.group(1))))
        except ValueError:
            raise FlowError(f"the slack {slack.group(1)!r} is not a number") from None
    if not paths:
        raise FlowError(f"the {delay} section holds no path")
    return paths


def worst_slacks(text, corners=("slow", "fast")):
    """Worst setup and hold slack in ns over the paths of the final report, which come from both corners."""
    worst = []
    for delay in ("max", "min"):
        paths = path_slacks(text, delay)
        seen = {corner for corner, _ in paths}
        if not seen <= set(corners):
            raise FlowError(f"the {delay} section names the corners {sorted(seen)}, not only {list(corners)}")
        worst.append(min(slack for _, slack in paths))
    return tuple(worst)


def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME names no flow")
    command = ["make", "-C", home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={WORK}",
               f"BETRIM_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow failed (exit {done.returncode}), see {WORK / 'flow.log'}")


def main():
    try:
        run_flow()
        logs = WORK / "logs" / PLATFORM / NICKNAME / "base"
        reports = WORK / "reports" / PLATFORM / NICKNAME / "base"
        violations = route_violations(read(logs / "5_2_route.log"))
        setup, hold = worst_slacks(read(reports / "6_finish.rpt"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
