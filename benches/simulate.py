import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# measurements live in the project's own package
sys.path.insert(0, str(ROOT))


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)  # empty on nominal devices
            self.name = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            sys.exit(f"{missing} is not set: run this bench through signoff")


def upper_levels():
    """The hand-written levels, with the project's root put in for the controller's library."""
    return "\n".join((ROOT / "spice" / name).read_text().replace("$ROOT", str(ROOT))
                     for name in ("sar_analog.spice", "stoat_sar.spice"))


def deck_head(corner, ramp=None):
    """Models, cells and upper levels, then the supplies and the bias current of every bench deck. With a
    ramp time the three supplies rise together from 0 V."""
    supply = f"{corner.vdd}" if ramp is None else f"pwl(0 0 {ramp:.6e} {corner.vdd})"
    return f""".include "{corner.header}"
.include "{corner.netlist}"
{upper_levels()}

* SUPPLIES AND BIAS
vvdda vdda 0 {supply}
vvddd vddd 0 {supply}
vvref vref 0 {supply}
ibias vdda ibias 100n"""


def macro_drive(vdd, period, release, pwl):
    """Clock, reset released at `release` and the input through 1 kOhm, for a bench of stoat_sar."""
    return f"""* CLOCK, RESET AND INPUT
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {period / 2 - 2e-9:.6e} {period:.6e})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release:.6e} 0 {release + 2e-9:.6e} {vdd})
rrst rst_source rst_n 50
vin vin_source 0 pwl({pwl})
rin vin_source vin 1k"""


def trimmed_macro_deck(title, corner, period, release, pwl, trim_code, name, saved, stop):
    """A deck of stoat_sar with its trim pins set to a code, driven by macro_drive and run by macro_transient."""
    code_pins = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    trim_pins = " ".join(f"trim{bit}" for bit in range(3, -1, -1))
    trim_sources = "\n".join(f"vtrim{bit} trim{bit} 0 {corner.vdd if trim_code >> bit & 1 else 0}" for bit in range(4))
    return f"""* {title}
{deck_head(corner)}

{macro_drive(corner.vdd, period, release, pwl)}
{trim_sources}

xdut vin vref vdda vddd 0 ibias clk rst_n {trim_pins} {code_pins} valid stoat_sar

{macro_transient(name, saved, stop)}"""


def block_transient(name, saved, stop, max_step, options="klu"):
    """A transient with the saved nodes written to NAME.txt."""
    nodes = " ".join(saved)
    return f""".save {nodes}
.options {options}
.tran 1n {stop:.6e} 0 {max_step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {nodes}
.endc
.end
"""


def macro_transient(name, saved, stop):
    """The whole-macro transient: KLU at reltol 1e-3 (checked against 1e-4 once, see the design notes) and
    a 50 ns step limit."""
    return block_transient(name, saved, stop, 50e-9, "klu reltol=1e-3")


def run(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|Transient op", line)]
    if done.returncode != 0 or trouble:
        print(text[-4000:])
        sys.exit(f"ngspice failed on {deck}: {trouble[0] if trouble else f'exit {done.returncode}'}")
    return text
