#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.histogram import linearity, read_histogram  # noqa: E402
from measure.spectrum import read_record, spectrum  # noqa: E402
from measure.waveform import column, read_table  # noqa: E402

DOC = ROOT / "doc"
STYLE = dict(figsize=(6.4, 3.6), dpi=100)


def chosen_code(log):
    found = re.search(r"^trim_code = (\d+)$", log.read_text(), re.MULTILINE)
    if not found:
        sys.exit(f"plots: no trim code in {log}")
    return int(found[1])


def linearity_plot(run, corner):
    folder = run / "model" / corner
    code = chosen_code(folder / "command.log")
    _, hits, counts = read_histogram(folder / "histograms" / f"trim{code}.txt")
    dnl, inl = linearity(counts)
    codes = numpy.arange(1, 1023)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, **STYLE)
    upper.plot(codes, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model at {corner}, trim code {code}, ramp of {hits} hits per LSB with noise", fontsize=9)
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_linearity.png")


def transfer_plot(run, corner):
    folder = run / "model" / corner
    code = chosen_code(folder / "command.log")
    _, hits, counts = read_histogram(folder / "histograms" / f"trim{code}.txt")
    # the ramp starts a segment below 0 V, so the transitions count from there
    transitions = (numpy.cumsum(counts) / hits - 32) / 1024
    figure, axis = pyplot.subplots(**STYLE)
    axis.step(transitions[:-1], numpy.arange(1, 1024), where="post", linewidth=0.6)
    axis.set_xlim(0, 1)
    axis.set_xlabel("input (fraction of VREF)")
    axis.set_ylabel("code")
    axis.set_title(f"Model transfer at {corner}, trim code {code}", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_transfer.png")


def spectrum_plot(run, corner):
    folder = sorted((run / "sndr").glob(f"{corner}_sample_*"))[0]
    codes, cycles = read_record(folder / "sine.txt")
    result = spectrum(codes, cycles)
    values = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    full_scale = (len(values) * 512 / 2) ** 2
    decibels = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    frequency = numpy.arange(len(power)) / len(values)
    figure, axis = pyplot.subplots(**STYLE)
    axis.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (fraction of the sample rate)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model at {folder.name}, {len(values)} points: SNDR {result.sndr_db:.1f} dB, "
                   f"SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "sndr_spectrum.png")


def settling_plot(corner):
    """Runs track once more with its waveforms written, since the bench itself keeps only its measures."""
    out = ROOT / "build" / "plots"
    subprocess.run(["signoff", "sim", "signoff/stoat_sar.toml", "track", "--corner", corner, "--out", str(out),
                    "-j", "1"], cwd=ROOT, check=False)
    folder = out / "spec" / "track" / corner
    deck = (folder / "run.sp").read_text()
    nodes = "v(src) v(xana.pm0) v(xana.dac_top) v(xana.cmp_ref) v(rst)"
    deck = deck.replace("\n.end", f"\n.control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata track.txt {nodes}\n.endc\n.end")
    (folder / "plot.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, stdout=subprocess.DEVNULL, check=True)
    table = read_table(folder / "track.txt")
    time = numpy.asarray(column(table, "time")) * 1e6
    window = (time > 9.6) & (time < 12.0)
    figure, axis = pyplot.subplots(**STYLE)
    for name, label in (("v(src)", "source"), ("v(xana.pm0)", "MSB plate"), ("v(xana.dac_top)", "dac_top"),
                        ("v(rst)", "rst")):
        axis.plot(time[window], numpy.asarray(column(table, name))[window], linewidth=0.8, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Tracking a full-scale step through 1 kOhm at {corner} (transistors, extracted array)",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "track_settling.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "stoat_sar" / "spec"),
                        help="the spec folder of a signoff run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--track-corner", default="ss_cold")
    options = parser.parse_args()
    run = Path(options.run)
    linearity_plot(run, options.corner)
    transfer_plot(run, options.corner)
    spectrum_plot(run, options.corner)
    settling_plot(options.track_corner)


if __name__ == "__main__":
    main()
