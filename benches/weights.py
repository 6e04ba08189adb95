import sys
from dataclasses import dataclass, field

from simulate import Corner, deck_head, run
from measure import weights
from measure.timing import report_vgs, sampling_vgs
from measure.waveform import MeasureError, column, read_table, value_at

NOMINAL_TRIM = 8
SMP_LAG = 10e-9
SETTLE = 400e-9
SLOT = 200e-9
SHORT_SLOT = 100e-9  # trim changes, which move no plate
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
    slot: float = SLOT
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
    """Every MSB plate stepped once, each step taking dac_top across the same level, the LSB plates one by one,
    and the whole LSB segment at every trim code."""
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

    # LSB BITS AT TRIM 8
    found += [Event("bit", bit, {f"bl{bit}": 1}, 8) for bit in range(5)]
    found.append(Event("segment", 8, {name: 0 for name in LSB}, 8))

    # LSB SEGMENT AT EVERY TRIM CODE
    # Each trim code is set with the LSB plates low, so that dac_lsb is near VSS and the trim plates move no
    # charge, and the whole segment then steps up and down. The trim tracks couple to each other, so the
    # segment is weighed at every code rather than built from trim weights.
    for code in range(16):
        found.append(Event("none", 0, {f"trim{bit}": code >> bit & 1 for bit in range(4)}, code, SHORT_SLOT))
        found.append(Event("segment", code, {name: 1 for name in LSB}, code))
        found.append(Event("segment", code, {name: 0 for name in LSB}, code))
    found.append(Event("none", 0, {f"trim{bit}": NOMINAL_TRIM >> bit & 1 for bit in range(4)}, NOMINAL_TRIM,
                       SHORT_SLOT))
    return found


def plan(vdd):
    schedule = Plan(vdd, (vdd * START_VIN / 1024, vdd * (START_VIN + 32 * GAIN_UNITS) / 1024))
    schedule.events = events()
    start = RELEASE + SETTLE
    last = start
    for event in schedule.events:
        event.time = last
        last += event.slot
    schedule.first_read = start - READ_AHEAD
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

.save v(xdut.dac_top) v(xdut.cmp_ref) v(xdut.dac_lsb) v(xdut.vg) v(vin) v(rst)
.options klu
.tran 1n {schedule.stop:.6e} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
wrdata weights.txt v(xdut.dac_top) v(xdut.cmp_ref) v(xdut.dac_lsb) v(xdut.vg) v(vin) v(rst)
.endc
.end
"""
    return text, schedule


@dataclass
class Weights:
    gain: float
    units: list  # LSB, trim 8
    bits: list  # LSB, trim 8
    segments: list  # the whole LSB segment in LSB at trim codes 0 to 15
    bridge_ratio: float  # at trim 8


def extract(table, schedule):
    """Weights in LSB from a table with time, v(xdut.dac_top), v(xdut.cmp_ref) and v(xdut.dac_lsb)."""
    time = column(table, "time")
    top, ref, lsb = (column(table, f"v(xdut.{name})") for name in ("dac_top", "cmp_ref", "dac_lsb"))
    vref = schedule.vdd

    def at(values, when):
        return value_at(time, values, when)

    reads = [event.time - READ_AHEAD for event in schedule.events]
    reads.append(schedule.events[-1].time + schedule.events[-1].slot - READ_AHEAD)
    steps = [at(top, after) - at(top, before) for before, after in zip(reads, reads[1:])]
    lsb_steps = [at(lsb, after) - at(lsb, before) for before, after in zip(reads, reads[1:])]

    # An LSB bit moves dac_top by little more than a millivolt, near the solver's tolerance, so each bit is
    # weighed by its far larger dac_lsb step and the coupling that the segment steps give.
    segment_events = [index for index, event in enumerate(schedule.events) if event.kind == "segment"]
    coupling = weights.bridge_coupling([abs(steps[index]) for index in segment_events],
                                       [abs(lsb_steps[index]) for index in segment_events])

    units, bits, segments, ratios = [None] * 31, [None] * 5, {}, []
    for event, delta, lsb_delta in zip(schedule.events, steps, lsb_steps):
        sign = 1 if any(event.changes.values()) else -1
        if event.kind in ("unit", "bit", "segment") and sign * delta <= 0:
            raise MeasureError(f"{event.kind} {event.index} moves dac_top by {delta * 1e3:.4f} mV, against its step")
        if event.kind == "unit" and units[event.index] is None:
            units[event.index] = sign * delta
            ratios.append(lsb_delta / delta)
        elif event.kind == "bit":
            bits[event.index] = coupling * lsb_delta
        elif event.kind == "segment":
            segments.setdefault(event.index, []).append(sign * delta)
    if sorted(segments) != list(range(16)):
        raise MeasureError("the LSB segment is not weighed at every trim code")

    # cmp_ref equals vmid until the sampling instant
    first = at(top, schedule.first_read) - at(ref, RELEASE - READ_AHEAD)
    second = at(top, schedule.second_read) - at(ref, schedule.release_two - READ_AHEAD)
    added = units[START_CODE // 32:START_CODE // 32 + GAIN_UNITS]
    gain = weights.sampling_gain(first, second, *schedule.vin, added=sum(added))

    # The trim code moves the capacitance at dac_top, and with it the LSB in volts, by about 0.1 %, which is
    # left out.
    def in_lsb(volts):
        return weights.in_lsb(volts, gain, vref)

    return Weights(gain=gain, units=[in_lsb(volts) for volts in units], bits=[in_lsb(volts) for volts in bits],
                   segments=[in_lsb(sum(segments[code]) / len(segments[code])) for code in range(16)],
                   bridge_ratio=sum(ratios) / len(ratios))


def report(result, corner_name):
    inl = weights.endpoint_inl(result.units)
    print(f"Weights in LSB at trim code {NOMINAL_TRIM}, corner {corner_name}")
    print(f"gain = {result.gain:.6f}")
    for index, weight in enumerate(result.units):
        print(f"unit{index}_lsb = {weight:.4f}")
    print(f"sample_unit_lsb = {weights.sample_unit(result.units):.4f}")
    for bit, weight in enumerate(result.bits):
        print(f"bit{bit}_lsb = {weight:.4f}")
    for code, weight in enumerate(result.segments):
        print(f"segment_trim{code}_lsb = {weight:.4f}")
    print(f"bridge_ratio = {result.bridge_ratio:.6f}")
    print(f"msb_inl_lsb = {weights.worst(inl):.4f}")
    print(f"step_err_lsb = {weights.step_error(result.units, result.bits):.4f}")
    print(f"trim_step_lsb = {(result.segments[0] - result.segments[15]) / 15:.4f}")


def main():
    corner = Corner()
    text, schedule = deck(corner)
    run(corner, "weights", text)
    try:
        table = read_table(corner.folder / "weights.txt")
        result = extract(table, schedule)
        report(result, corner.name)
        print(report_vgs(sampling_vgs(column(table, "time"), column(table, "v(rst)"), column(table, "v(xdut.vg)"),
                                      column(table, "v(vin)"), corner.vdd / 2), corner.vdd))
    except MeasureError as problem:
        sys.exit(f"weights: {problem}")


if __name__ == "__main__":
    main()
