import os
import re
import subprocess
import sys
from pathlib import Path

from simulate import ROOT
from measure.activity import activity
from measure.power import average_power
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, read_table

PERIOD = 1 / 1.2e6
START = 14 * PERIOD  # one whole conversion after the first sampling instant
STOP = START + 24 * PERIOD  # two whole conversions
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# controller pins and the deck's nodes that carry them
PINS = {"clk": "clk", "rst_n": "rst_n", "cmp": "xdut.cmp_b", "rst": "xdut.pre_rst", "smp": "xdut.pre_smp",
        **{f"bm[{bit}]": f"xdut.pre_bm{bit}" for bit in range(31)},
        **{f"bl[{bit}]": f"xdut.pre_bl{bit}" for bit in range(5)},
        **{f"code[{bit}]": f"xdut.pre_code{bit}" for bit in range(10)},
        "valid": "xdut.pre_valid"}
INPUTS = ("cmp", "rst_n")

SYNTHESIS = """read_liberty -lib {liberty}
read_slang {rtl} --top sar_ctrl
synth -top sar_ctrl -flatten
dfflibmap -liberty {liberty} -dont_use *lpflow* -dont_use *probe*
abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
check -assert
write_verilog -noattr sar_ctrl.v
"""

# Every output port is driven by exactly one cell pin, whose activity stands for the port's.
POWER = """read_liberty {liberty}
read_verilog sar_ctrl.v
link_design sar_ctrl
source {sdc}

proc driver {{port}} {{
  set pins [get_pins -quiet -of_objects [get_nets -quiet $port] -filter "direction == output"]
  if {{[llength $pins] != 1}} {{ error "$port has [llength $pins] drivers" }}
  return $pins
}}

{activities}
report_power -digits 6
"""


def run(command, log):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^(Error|ERROR)\b", text, re.MULTILINE):
        print(text[-3000:], file=sys.stderr)
        sys.exit(f"power: {command[0]} failed, see {log}")
    return text


def logic_power(table, vdd):
    """Controller power in W from OpenSTA, with the ports' activity of the run."""
    time = column(table, "time")
    periods = (STOP - START) / PERIOD
    lines = []
    for pin, node in PINS.items():
        toggles, duty = activity(time, column(table, node), vdd, START, STOP)
        if pin == "clk":
            if abs(toggles / periods - 2) > 0.05:
                raise MeasureError(f"clk makes {toggles} transitions in {periods:g} periods")
            continue
        target = f"-input_ports [get_ports {{{pin}}}]" if pin in INPUTS else f"-pins [driver {{{pin}}}]"
        lines.append(f"set_power_activity {target} -activity {toggles / periods:.6f} -duty {duty:.6f} -clock clk")

    rtl = " ".join(str(ROOT / "rtl" / name) for name in ("sar_therm.sv", "sar_ctrl.sv"))
    (folder / "logic_synth.ys").write_text(SYNTHESIS.format(liberty=LIBERTY, rtl=rtl))
    run(["yosys", "-s", "logic_synth.ys"], folder / "logic_synth.log")
    if not (folder / "sar_ctrl.v").is_file():
        sys.exit("power: yosys wrote no netlist")

    (folder / "logic_power.tcl").write_text(POWER.format(liberty=LIBERTY, sdc=ROOT / "flow" / "constraint.sdc",
                                                         activities="\n".join(lines)))
    report = run(["sta", "-no_init", "-no_splash", "-exit", "logic_power.tcl"], folder / "logic_power.log")
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report, re.MULTILINE)
    if not total:
        sys.exit("power: no total in the OpenSTA power report")
    return float(total.group(1))


folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
try:
    table = read_table(folder / "power.txt")
    analog = average_power(table, {"i(vvdda)": vdd}, START, STOP)
    reference = average_power(table, {"i(vvref)": vdd}, START, STOP)
    logic = average_power(table, {"i(vvddd)": vdd}, START, STOP)
except MeasureError as problem:
    sys.exit(f"power: {problem}")

print(f"analog_uw = {analog * 1e6:.4f}")
print(f"reference_uw = {reference * 1e6:.4f}")
print(f"interface_uw = {logic * 1e6:.4f}")

try:
    sampling = read_table(folder / "sampling.txt")
    found = sampling_vgs(column(sampling, "time"), column(sampling, "xdut.rst"), column(sampling, "xdut.xana.vg"),
                         column(sampling, "vin"), vdd / 2)
except MeasureError as problem:
    sys.exit(f"power: {problem}")
print(report_vgs(found, vdd))

# The controller is synthesised and timed with the typical Liberty, so its power is given at tt alone.
if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
    sys.exit(0)
try:
    controller = logic_power(read_table(folder / "activity.txt"), vdd)
except MeasureError as problem:
    sys.exit(f"power: {problem}")
print(f"logic_uw = {controller * 1e6:.4f}")
