#!/usr/bin/env python3
import argparse
import csv
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# row, parameter, unit, source
PARAMETERS = [
    ("convert_corners", "Worst code error of the eight DC levels, after trim", "LSB",
     "whole macro on transistors, extracted array"),
    ("model_agreement", "Model code against the transistors, eight DC levels", "LSB", "model and transistors"),
    ("sndr", "SNDR, near-Nyquist sine at -0.5 dBFS, after trim, with mismatch", "dB", "model"),
    ("sfdr", "SFDR of the same sine", "dB", "model"),
    ("model_dnl", "DNL at the trim procedure's code", "LSB", "model, nominal devices"),
    ("boundary_step", "32-code boundary step error, trimmed", "LSB", "extracted array with drivers"),
    ("boundary_untrimmed", "32-code boundary step error, trim code 8", "LSB", "extracted array with drivers"),
    ("weights_msb_inl", "MSB-level INL with mismatch", "LSB", "transistors, extracted array"),
    ("sampling_error_corners", "Sampling error after a full-scale step through 1 kOhm", "LSB",
     "transistors, extracted array"),
    ("comparator_noise", "Comparator input-referred noise (estimate from .noise)", "mV rms", "schematic"),
    ("cmp_offset_sigma", "Comparator offset, sigma of 8 samples", "mV", "schematic"),
    ("convert_cut_lag", "Delay from the sampling instant to the plates cut", "ns", "whole macro"),
    ("convert_min_vgs", "Smallest Vgs of the sampling switch at a sampling instant, over the supply", "",
     "whole macro"),
    ("power_up_first_code", "First code after power-up and a 100 us reset, error", "LSB", "whole macro"),
    ("sampling_distortion", "THD of the sampled charge, 46.875 kHz sine", "dB",
     "front end on transistors, extracted array"),
    ("offset_error", "Offset error of the held charge (positive reads low), first trial near mid-scale", "LSB",
     "sar_analog on transistors, extracted array"),
    ("hold_window", "Code error for full-scale steps 1 ns and 5 ns after the sampling instant", "LSB",
     "whole macro"),
    ("power", "Analog power at 100 kS/s, reference excluded", "uW", "whole macro"),
    ("logic_power", "Controller power from OpenSTA at the same run's activity", "uW", "synthesised controller"),
    ("device_voltage", "Largest device voltage over the supply (not met, limit 0.1 V)", "V", "whole macro"),
    ("junction_forward", "Largest forward bias of a junction (not met at ss_cold and ff_hot, limit 0.3 V)", "V",
     "whole macro"),
]


def read_values(path):
    if not path.is_file():
        sys.exit(f"datasheet table: {path} is missing")
    values = {}
    with open(path) as source:
        for row in csv.DictReader(source):
            try:
                values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
            except ValueError:
                sys.exit(f"datasheet table: {row['row']} at {row['where']} is not a number")
    return values


def summary(points):
    """Least, typical (tt, or the median of the tt samples) and greatest of a row's values."""
    numbers = [value for _, value in points]
    typical = [value for where, value in points if corner(where) == "tt"]
    middle = statistics.median(typical) if typical else None

    # a row run at tt alone has no spread over the corners to give
    if len(typical) == len(numbers):
        return None, middle, None
    return min(numbers), middle, max(numbers)


def corner(where):
    return where.split()[0].rstrip(",")


def number(value):
    return "" if value is None else f"{value:.3g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "stoat_sar" / "spec"))
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    options = parser.parse_args()
    values = read_values(Path(options.run) / "values.csv")
    lines = [f".. Written by doc/datasheet_table.py from {options.name}. Edit the script, not this file.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 8 8 8 10 26", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Source"]
    for row, parameter, unit, source in PARAMETERS:
        if row not in values:
            sys.exit(f"datasheet table: no values of row {row}")
        least, typical, greatest = summary(values[row])
        where = sorted({corner(where) for where, _ in values[row]})
        lines += [f"   * - {parameter}", f"     - {number(least)}", f"     - {number(typical)}",
                  f"     - {number(greatest)}", f"     - {unit}", f"     - {source} ({', '.join(where)})"]
    (ROOT / "doc" / "datasheet_figures.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
