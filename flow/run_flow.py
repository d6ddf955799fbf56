"""The self-test controller through the kit's stock OpenROAD flow; prints violations and slacks."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "katmar_bist"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
# OpenSTA's slack where no path is constrained
NO_PATH = 1e20
# corners.tcl prints 4 digits
AGREE_NS = 0.0005
# on cells and nets, clock and data
DERATE = {"early": 0.95, "late": 1.05}


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FlowError(f"{what}: {text} (no constrained path?)")
    return value


def parse_corners(text):
    """corners.tcl's report: {corner: (setup_ns, hold_ns)} for each of CORNERS."""
    unit = re.search(r"^time_unit (\S+)$", text, re.M)
    if not unit or unit.group(1) != "ns":
        raise FlowError(f"corner report: time unit {unit.group(1) if unit else 'missing'}, not ns")
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        m = re.fullmatch(r"corner (\S+) setup_slack (\S+) hold_slack (\S+)", line.strip())
        if not m:
            raise FlowError(f"corner report: unread line {line!r}")
        name = m.group(1)
        if name in found:
            raise FlowError(f"corner report: {name} twice")
        found[name] = (number(m.group(2), f"{name} setup slack"), number(m.group(3), f"{name} hold slack"))
    if sorted(found) != sorted(CORNERS):
        raise FlowError(f"corner report: corners {sorted(found)}, not {sorted(CORNERS)}")
    return found


def check_derate(sdc):
    """The final SDC as written by the flow keeps the 5% derate."""
    for side, bound in DERATE.items():
        values = [float(v) for v in re.findall(rf"^set_timing_derate -{side} ([0-9.]+)$", sdc, re.M)]
        if not values or (values[-1] > bound if side == "early" else values[-1] < bound):
            raise FlowError(f"final SDC: no global -{side} derate of {bound} (found {values})")


def worst(corners):
    """Worst setup and hold slack over the corners."""
    return min(s for s, _ in corners.values()), min(h for _, h in corners.values())


def metric(path, key, kind=float):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as e:
        raise FlowError(f"{path}: not JSON: {e}") from None
    if key not in data:
        raise FlowError(f"{path}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} = {value!r}")
    if kind is int:
        if value != int(value) or value < 0:
            raise FlowError(f"{path}: {key} = {value!r}, not a count")
        return int(value)
    return float(value)


def parse_count(text, what):
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise FlowError(f"{what}: not a count: {text[:80]!r}")
    return int(text)


def figures(work):
    """All figures from a finished run under WORK_HOME."""
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    results = Path(work) / "results" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.spef").is_file():
        raise FlowError("no 6_final.spef: the final timing was not on extracted wires")
    check_derate(read(results / "6_1_fill.sdc"))
    corners = parse_corners(read(reports / "6_corners.rpt"))
    setup, hold = worst(corners)
    final = logs / "6_report.json"
    for side, ours in (("setup", setup), ("hold", hold)):
        theirs = metric(final, f"finish__timing__{side}__ws")
        if abs(theirs - ours) > AGREE_NS:
            raise FlowError(f"worst {side} slack {ours} ns over the corners, flow's metric {theirs} ns")
    route = logs / "5_2_route.json"
    fig = {f"{k}_{c}_ns": v for c, (s, h) in corners.items() for k, v in (("setup_slack", s), ("hold_slack", h))}
    fig["route_drc_errors"] = metric(route, "detailedroute__route__drc_errors", int)
    fig["antenna_violations"] = metric(route, "detailedroute__antenna__violating__nets", int)
    fig["drc_violations"] = parse_count(read(reports / "6_drc_count.rpt"), "6_drc_count.rpt")
    fig["route_violations"] = fig["route_drc_errors"] + fig["antenna_violations"] + fig["drc_violations"]
    fig["drv_violations"] = sum(metric(final, f"finish__timing__drv__max_{k}", int) for k in ("slew", "cap", "fanout"))
    fig["cells"] = metric(final, "finish__design__instance__count__stdcell", int)
    fig["setup_slack_ns"] = setup
    fig["hold_slack_ns"] = hold
    return fig


def run(work, rtl, cores):
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    klayout = shutil.which("klayout")
    if not klayout or not shutil.which("openroad") or not shutil.which("yosys"):
        raise FlowError("openroad, yosys or klayout is not on PATH")
    if not Path(rtl).is_file():
        raise FlowError(f"no RTL: {rtl}")
    env = dict(os.environ)
    # another kit's name in the environment
    env.pop("PDK", None)
    work = Path(work).resolve()
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"PLATFORM={PLATFORM}",
            f"NUM_CORES={cores}", f"KATMAR_RTL={Path(rtl).resolve()}"]
    # the deck's density rules are the chip's, met by its fill; one thread
    drc_env = dict(env, KLAYOUT_CMD=f"{klayout} -rd densityRules=false -rd threads=1")
    with open(work / "flow.log", "w") as log:
        for args, e in ((make, env), (make + ["drc"], drc_env)):
            log.write("$ " + " ".join(args) + "\n")
            log.flush()
            if subprocess.run(args, env=e, stdout=log, stderr=subprocess.STDOUT, cwd=work).returncode:
                tail = (work / "flow.log").read_text().splitlines()[-20:]
                raise FlowError(f"flow failed: {' '.join(args[3:])}\n" + "\n".join(tail))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    p.add_argument("--work", default=str(default), help="the flow's WORK_HOME")
    p.add_argument("--rtl", default=str(ROOT / "rtl" / f"{DESIGN}.sv"))
    p.add_argument("--cores", type=int, default=2)
    p.add_argument("--reports-only", action="store_true", help="read a finished run's reports")
    a = p.parse_args(argv)
    try:
        if not a.reports_only:
            run(a.work, a.rtl, a.cores)
        fig = figures(a.work)
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
