import json
import os
import re
import subprocess
import sys
from pathlib import Path

from simulate import ROOT

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STAGES = "sky130hd/sar_ctrl/base"
FLOW_MINUTES = 30

TIMING = """read_liberty {liberty}
read_verilog {results}/6_final.v
link_design sar_ctrl
read_spef {results}/6_final.spef
set ::clock_tree_built 1
source {sdc}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, minutes):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        print(text[-3000:], file=sys.stderr)
        raise FlowError(f"{command[0]} failed with exit {done.returncode}, see {log}")
    return text


def make(*targets, log="flow.log", minutes=FLOW_MINUTES):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    return run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", *targets], folder / log, minutes)


def metric(name, key):
    path = folder / "logs" / STAGES / f"{name}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError):
        raise FlowError(f"{path}: no metric {key}") from None
    if not isinstance(value, (int, float)) or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}")
    return int(value)


def report(name):
    path = folder / "reports" / STAGES / name
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def violations():
    """Every violation that the flow's final logs and reports count, by kind."""
    found = {
        "routing": metric("5_2_route", "detailedroute__route__drc_errors"),
        "antenna": metric("5_2_route", "detailedroute__antenna__violating__nets"),
        "klayout": report("6_drc.lyrdb").count("<item>"),
    }
    for kind in ("max_slew", "max_cap", "max_fanout", "setup_violation_count", "hold_violation_count"):
        found[kind] = metric("6_report", f"finish__timing__drv__{kind}")

    # the router's own list has one entry for each violation it counted
    listed = len(re.findall(r"^\s*violation type:", report("5_route_drc.rpt"), re.MULTILINE))
    if listed != found["routing"]:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route metrics {found['routing']}")
    return found


def slack(corner, liberty):
    """Worst setup or hold slack in ns, with the corner's Liberty alone."""
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, results=folder / "results" / STAGES, sdc=SDC))
    text = run(["sta", "-no_init", "-no_splash", "-exit", script.name], folder / f"timing_{corner}.log", 5)
    if re.search(r"^Error\b", text, re.MULTILINE):
        raise FlowError(f"OpenSTA reported an error at the {corner} corner, see timing_{corner}.log")
    worst = {side: re.findall(rf"^worst slack {side} (\S+)$", text, re.MULTILINE) for side in ("max", "min")}
    try:
        return min(float(worst["max"][0]), float(worst["min"][0]))
    except (IndexError, ValueError):
        raise FlowError(f"no setup and hold slack at the {corner} corner, see timing_{corner}.log") from None


try:
    folder = Path(os.environ["SIGNOFF_DIR"])
except KeyError:
    sys.exit("SIGNOFF_DIR is not set: run this bench through signoff")

try:
    settings = make("print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", log="flow_settings.log", minutes=2)
    libraries = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (\S+)\s*$", settings, re.MULTILINE))
    if set(libraries) != {"SLOW", "FAST"}:
        raise FlowError("the flow's configuration names no slow and fast Liberty")

    make("finish", "drc")
    found = violations()
    slow = slack("slow", libraries["SLOW"])
    fast = slack("fast", libraries["FAST"])
except FlowError as problem:
    sys.exit(f"flow: {problem}")

print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in found.items()))
print(f"violations = {sum(found.values())}")
print(f"slack_slow_ns = {slow:.4f}")
print(f"slack_fast_ns = {fast:.4f}")
