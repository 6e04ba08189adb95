import re
import sys

from simulate import ROOT, Corner, run
from measure.coupling import coupling

FREQUENCY = 1e6
PORTS = ["top", "lsb", *[f"bm{i}" for i in range(30, -1, -1)], "bsmp", *[f"bl{bit}" for bit in range(4, -1, -1)],
         *[f"bt{bit}" for bit in range(3, -1, -1)], "vss"]

corner = Corner()

# BRIDGE ALONE
# Magic gives every MIM a plate fringe of its own beside the device. The lone bridge, drawn by the
# same generator call, carries the same fringe, so subtracting it leaves what the array adds.
reference = ROOT / "build" / "layout" / "bridge_alone.spice"
if not reference.exists():
    sys.exit(f"coupling: {reference} is missing, run make layout")
elements = [line for line in reference.read_text().splitlines() if re.match(r"[XC]\S*\s", line)]
if not any(line.startswith("X") and "cap_mim_m3_1" in line for line in elements):
    sys.exit(f"coupling: no MIM device in {reference}")

nodes = " ".join(f"a_{port}" for port in PORTS)
grounds = "\n".join(f"va_{port} a_{port} 0 0" for port in PORTS if port not in ("top", "lsb"))
bridge = "\n".join(elements)

deck = f"""* stoat_sar capacitor array coupling from dac_lsb to dac_top
.include "{corner.header}"
.include "{corner.netlist}"

.subckt bridge_alone top lsb VSUBS
{bridge}
.ends

* ARRAY
* Every bottom plate is held at ground, so the current into top comes from lsb alone.
xarray {nodes} sar_dac
va_top a_top 0 0
va_lsb a_lsb 0 dc 0 ac 1
{grounds}

* BRIDGE ALONE
xbridge b_top b_lsb 0 bridge_alone
vb_top b_top 0 0
vb_lsb b_lsb 0 dc 0 ac 1

.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let array_current = abs(i(va_top))
let bridge_current = abs(i(vb_top))
print array_current bridge_current
.endc
.end
"""

run(corner, "coupling", deck)
array_ff, bridge_ff, coupling_ff = coupling(corner.folder / "coupling.log", FREQUENCY)
print(f"lsb_to_top_ff = {array_ff:.4f}")
print(f"bridge_alone_ff = {bridge_ff:.4f}")
print(f"coupling_ff = {coupling_ff:.4f}")
