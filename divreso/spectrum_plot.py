# =============================================================================
# spectrum_plot.py  output spectrum of the whole-circuit record as PNG
# =============================================================================

import sys

import numpy as np

from divreso import MeasurementError
from divreso.modulator_post import COLUMNS, Record, parse_arguments
from divreso.spectrum import power_spectrum, sndr
from divreso.wrdata import read_wrdata


def plot(data_file, png_file, arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = Record(read_wrdata(data_file, COLUMNS), arguments)
    times = record.sample_times(record.record_clock, record.last_clock)
    bits = record.bits(times)
    result = sndr(bits, arguments.fs, arguments.fin, arguments.band,
                  window=arguments.window)
    spectrum = power_spectrum(bits, arguments.window)
    frequency = np.arange(spectrum.size) * arguments.fs / bits.size

    # power per bin against a full-scale sine of the bit levels
    level = 10 * np.log10(np.maximum(spectrum / 0.5, 1e-20))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.8)
    axes.axvline(arguments.band, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_ylim(-140, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"{bits.size} clocks, {arguments.fin / 1e3:g} kHz tone, "
                   f"SNDR {result.sndr_db:.1f} dB in "
                   f"{arguments.band / 1e3:g} kHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_file)
    plt.close(figure)
    return result


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2:
        print("usage: python3 -m divreso.spectrum_plot DATA PNG [post options]",
              file=sys.stderr)
        return 2
    data_file, png_file = argv[:2]
    arguments = parse_arguments(argv[2:])
    try:
        result = plot(data_file, png_file, arguments)
    except MeasurementError as error:
        print(f"spectrum_plot: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
