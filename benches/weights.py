import sys
from dataclasses import dataclass, field

from simulate import Corner, deck_head, run
from measure import weights
from measure.waveform import MeasureError, column, read_table, value_at

NOMINAL_TRIM = 8
SMP_LAG = 10e-9
SETTLE = 400e-9
SLOT = 200e-9
TRACK = 1.5e-6
PRECHARGE = 300e-9
RELEASE = PRECHARGE + SMP_LAG + TRACK  # first sampling instant
EDGE = 2e-9
READ_AHEAD = 1e-9
START_CODE = 480
START_VIN = 496  # in codes, half a unit above the start code
GAIN_UNITS = 4  # the second input is this many MSB units higher

MSB = [f"bm{i}" for i in range(30, -1, -1)]
LSB = [f"bl{bit}" for bit in range(4, -1, -1)]
TRIM = [f"trim{bit}" for bit in range(3, -1, -1)]
REFERENCE_UNIT = 30


@dataclass
class Event:
    kind: str  # unit, bit, trim or none
    index: int
    changes: dict
    trim: int  # trim code once the event is done
    time: float = 0.0


@dataclass
class Plan:
    vdd: float
    vin: tuple
    events: list = field(default_factory=list)
    first_read: float = 0.0
    back: float = 0.0  # code for the second input, LSB bits low
    track_start: float = 0.0
    release_two: float = 0.0
    second_read: float = 0.0
    stop: float = 0.0


def events():
    """Every plate stepped once, each step taking dac_top across the same level."""
    found = []

    # MSB UNITS AT TRIM 8
    # The first input leaves dac_top half a unit below vmid at code 480 (units 0 to 14 high). Raising one unit and
    # lowering another in turn makes every step cross vmid. The comparator's input capacitance changes with the
    # sign of its input, so steps on one side only would weigh 0.3 % apart.
    for j in range(15):
        found.append(Event("unit", 15 + j, {f"bm{15 + j}": 1}, 8))
        found.append(Event("unit", j, {f"bm{j}": 0}, 8))
    found.append(Event("unit", 30, {"bm30": 1}, 8))
    found.append(Event("unit", REFERENCE_UNIT, {f"bm{REFERENCE_UNIT}": 0}, 8))

    # LSB BITS AT TRIM 8, THEN TRIM BITS 0 TO 2
    # dac_lsb stays high while the trim plates are switched in, so each move weighs its plate.
    found += [Event("bit", bit, {f"bl{bit}": 1}, 8) for bit in range(5)]
    code = 8
    for bit in range(3):
        code |= 1 << bit
        found.append(Event("trim", bit, {f"trim{bit}": 1}, code))

    # LSB BITS AT TRIM 15
    found += [Event("bit", bit, {f"bl{bit}": 0}, 15) for bit in range(4, -1, -1)]
    found.append(Event("unit", REFERENCE_UNIT, {f"bm{REFERENCE_UNIT}": 1}, 15))

    # LSB BITS AT TRIM 0, THEN TRIM BIT 3
    # The trim bits go out together with dac_lsb near VSS, so that move weighs nothing and is not used.
    found.append(Event("none", 0, {name: 0 for name in TRIM}, 0))
    found.append(Event("unit", REFERENCE_UNIT, {f"bm{REFERENCE_UNIT}": 0}, 0))
    found += [Event("bit", bit, {f"bl{bit}": 1}, 0) for bit in range(5)]
    found.append(Event("trim", 3, {"trim3": 1}, 8))
    return found


def plan(vdd):
    schedule = Plan(vdd, (vdd * START_VIN / 1024, vdd * (START_VIN + 32 * GAIN_UNITS) / 1024))
    schedule.events = events()
    start = RELEASE + SETTLE
    for index, event in enumerate(schedule.events):
        event.time = start + index * SLOT
    schedule.first_read = start - READ_AHEAD
    last = start + len(schedule.events) * SLOT
    schedule.track_start = last + 100e-9
    schedule.release_two = schedule.track_start + TRACK
    schedule.second_read = schedule.release_two + SETTLE
    schedule.back = last
    schedule.stop = schedule.second_read + 10e-9
    return schedule


def pwl(points, vdd):
    text, level = [], points[0][1]
    text.append(f"0 {level * vdd:.4f}")
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.6e} {level * vdd:.4f} {time + EDGE:.6e} {new * vdd:.4f}")
            level = new
    return " ".join(text)


def waveforms(schedule):
    """Logic levels of every driven pin, as (time, level) lists."""
    units = START_CODE // 32
    levels = {name: int(name in [f"bm{i}" for i in range(units)]) for name in MSB}
    levels.update({name: 0 for name in LSB})
    levels.update({f"trim{bit}": NOMINAL_TRIM >> bit & 1 for bit in range(4)})
    points = {name: [(0.0, level)] for name, level in levels.items()}
    for event in schedule.events:
        for name, level in event.changes.items():
            points[name].append((event.time, level))

    # The second input is read at a code as far above the start code as the input, so dac_top sits at the same
    # level in both readings.
    for name in MSB:
        points[name].append((schedule.back, int(name in [f"bm{i}" for i in range(units + GAIN_UNITS)])))
    for name in LSB:
        points[name].append((schedule.back, 0))

    # The run starts from an operating point with dac_top held and smp low, so the bootstrap capacitor is
    # charged before the first tracking phase as it is in conversion.
    points["rst"] = [(0.0, 1), (RELEASE, 0), (schedule.track_start, 1), (schedule.release_two, 0)]
    points["smp"] = [(0.0, 0), (PRECHARGE, 1), (RELEASE + SMP_LAG, 0), (schedule.track_start + SMP_LAG, 1),
                     (schedule.release_two + SMP_LAG, 0)]
    return points


def deck(corner):
    """The weights deck for a corner (anything with vdd, header and netlist) and its plan."""
    vdd = corner.vdd
    schedule = plan(vdd)
    points = waveforms(schedule)
    low, high = schedule.vin
    step = schedule.track_start + 20e-9
    sources = []
    for name in ["rst", "smp"]:
        sources.append(f"v{name} {name}_in 0 pwl({pwl(points[name], vdd)})")
        sources.append(f"xbuf_{name} {name}_in 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_4")
    for name in MSB + LSB + TRIM:
        sources.append(f"v{name} {name}_in 0 pwl({pwl(points[name], vdd)})")
        sources.append(f"xbuf_{name} {name}_in 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_1")
    pins = " ".join(MSB + LSB + TRIM)
    text = f"""* stoat_sar capacitor weights at dac_top
{deck_head(corner)}

* INPUT THROUGH 1 KOHM
vin vin_in 0 pwl(0 {low:.6f} {step:.6e} {low:.6f} {step + 20e-9:.6e} {high:.6f})
rin vin_in vin 1k

* COMPARATOR CLOCK HELD HIGH
* The latch stays in reset, so dac_top sees the preamplifier input and no kickback.
vclkc clkc_in 0 {vdd}
xbuf_clkc clkc_in 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_4
xbuf_cmp cmp 0 0 vddd vddd cmp_load sky130_fd_sc_hd__buf_1

* CONTROL AND PLATE BITS
{chr(10).join(sources)}

xdut vin vref vdda 0 ibias rst smp clkc cmp {pins} sar_analog

.save v(xdut.dac_top) v(xdut.cmp_ref) v(xdut.dac_lsb)
.options klu
.tran 1n {schedule.stop:.6e} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata weights.txt v(xdut.dac_top) v(xdut.cmp_ref) v(xdut.dac_lsb)
.endc
.end
"""
    return text, schedule


@dataclass
class Weights:
    gain: float
    units: list  # LSB, trim 8
    bits: dict  # trim code -> LSB weights of bits 0 to 4
    trims: list  # LSB, trim bits 0 to 3
    bridge_ratio: float


def extract(table, schedule):
    """Weights in LSB from a table with time, v(xdut.dac_top), v(xdut.cmp_ref) and v(xdut.dac_lsb)."""
    time = column(table, "time")
    top, ref, lsb = (column(table, f"v(xdut.{name})") for name in ("dac_top", "cmp_ref", "dac_lsb"))
    vref = schedule.vdd

    def at(values, when):
        return value_at(time, values, when)

    reads = [event.time - READ_AHEAD for event in schedule.events] + [schedule.events[-1].time + SLOT - READ_AHEAD]
    steps = [at(top, after) - at(top, before) for before, after in zip(reads, reads[1:])]

    units, reference, bits, trims, ratios = [None] * 31, {}, {}, [None] * 4, []
    for event, delta, before, after in zip(schedule.events, steps, reads, reads[1:]):
        sign = 1 if any(event.changes.values()) else -1
        if event.kind in ("unit", "bit") and sign * delta <= 0:
            raise MeasureError(f"{event.kind} {event.index} moves dac_top by {delta * 1e3:.4f} mV, against its step")
        if event.kind == "unit":
            if event.trim == NOMINAL_TRIM and units[event.index] is None:
                units[event.index] = sign * delta
                ratios.append((at(lsb, after) - at(lsb, before)) / delta)
            if event.index == REFERENCE_UNIT:
                reference.setdefault(event.trim, []).append(sign * delta)
        elif event.kind == "bit":
            bits.setdefault(event.trim, [None] * 5)[event.index] = sign * delta
        elif event.kind == "trim":
            trims[event.index] = weights.trim_weight(delta, at(lsb, before), vref)

    # cmp_ref equals vmid until the sampling instant
    first = at(top, schedule.first_read) - at(ref, RELEASE - READ_AHEAD)
    second = at(top, schedule.second_read) - at(ref, schedule.release_two - READ_AHEAD)
    added = units[START_CODE // 32:START_CODE // 32 + GAIN_UNITS]
    gain = weights.sampling_gain(first, second, *schedule.vin, added=sum(added))

    # An LSB in volts scales with the MSB unit weight, which the trim code changes slightly.
    mean = {code: sum(values) / len(values) for code, values in reference.items()}
    scale = {code: mean[code] / mean[NOMINAL_TRIM] for code in mean}
    return Weights(gain=gain,
                   units=[weights.in_lsb(volts, gain, vref) for volts in units],
                   bits={code: [weights.in_lsb(volts, gain * scale[code], vref) for volts in values]
                         for code, values in bits.items()},
                   trims=[weights.in_lsb(volts, gain, vref) for volts in trims],
                   bridge_ratio=sum(ratios) / len(ratios))


def report(result, corner_name):
    inl = weights.endpoint_inl(result.units)
    nominal = result.bits[NOMINAL_TRIM]
    print(f"Weights in LSB at trim code {NOMINAL_TRIM}, corner {corner_name}")
    print(f"gain = {result.gain:.6f}")
    for index, weight in enumerate(result.units):
        print(f"unit{index}_lsb = {weight:.4f}")
    print(f"sample_unit_lsb = {weights.sample_unit(result.units):.4f}")
    for code in sorted(result.bits):
        suffix = "" if code == NOMINAL_TRIM else f"_trim{code}"
        for bit, weight in enumerate(result.bits[code]):
            print(f"bit{bit}{suffix}_lsb = {weight:.4f}")
    for bit, weight in enumerate(result.trims):
        print(f"trim{bit}_lsb = {weight:.4f}")
    print(f"bridge_ratio = {result.bridge_ratio:.6f}")
    print(f"msb_inl_lsb = {weights.worst(inl):.4f}")
    print(f"step_err_lsb = {weights.step_error(result.units, nominal):.4f}")
    print(f"trim_step_lsb = {weights.trim_step(result.units, result.bits[0], result.bits[15], 0, 15):.4f}")


def main():
    corner = Corner()
    text, schedule = deck(corner)
    run(corner, "weights", text)
    try:
        result = extract(read_table(corner.folder / "weights.txt"), schedule)
        report(result, corner.name)
    except MeasureError as problem:
        sys.exit(f"weights: {problem}")


if __name__ == "__main__":
    main()
