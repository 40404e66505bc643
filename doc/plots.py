# ============================================================================
# plots.py  --  generates the datasheet figures from recorded values
# ============================================================================
"""Writes the PNG figures of doc/datasheet.rst from files in doc/records/."""

import csv
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thorel import bitstream  # noqa: E402

RECORDS = ROOT / "doc" / "records"
MODULATOR = RECORDS / "modulator.txt"
NOISE = RECORDS / "spectra" / "noise_in_tt.csv"
LOOP = RECORDS / "spectra" / "cm_loop_tt.csv"

CORNERS = ("tt", "ss_cold", "ff_hot")
SCALES = {"0p9": 0.9, "1p0": 1.0, "1p1": 1.1}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
NOISE_LIMIT = 20.0
WIDTH, HEIGHT, DPI = 7.0, 4.2, 100


class RecordError(RuntimeError):
    """A recorded file that is missing, names no run or cannot be read."""


# ---- Record readers ----

def first_line(path):
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)} is missing; it is a committed record")
    text = path.read_text()
    head = text.splitlines()[0] if text else ""
    if not head.startswith("#"):
        raise RecordError(f"{path.relative_to(ROOT)} does not start with a '#' line naming its run")
    return head, text


def run_name(path, head):
    found = re.search(r"commit ([0-9a-f]{7,40})", head)
    if not found:
        raise RecordError(f"{path.relative_to(ROOT)}: its first line names no commit")
    return found.group(1)[:7]


def modulator_means(path):
    head, text = first_line(path)
    means = {}
    corner = None
    for line in text.splitlines()[1:]:
        section = re.match(r"# modulator (\S+)$", line)
        if section:
            corner = section.group(1)
            means[corner] = {}
            continue
        if line.startswith("#"):
            corner = None
            continue
        value = re.match(r"mean_(0p9|1p0|1p1) = (\S+)$", line)
        if corner and value:
            try:
                number = float(value.group(2))
            except ValueError:
                raise RecordError(f"{path.relative_to(ROOT)}: {line!r} is not a number") from None
            if not 0 <= number <= 1:
                raise RecordError(f"{path.relative_to(ROOT)}: {line!r} lies outside 0 to 1")
            means[corner][SCALES[value.group(1)]] = number
    # nominal tau runs in the modulator bench at tt alone
    for name in CORNERS:
        wanted = sorted(SCALES.values()) if name == "tt" else [0.9, 1.1]
        if sorted(means.get(name, {})) != wanted:
            raise RecordError(f"{path.relative_to(ROOT)}: the modulator {name} section lacks one of "
                              f"mean_{', mean_'.join(f'{scale:.1f}'.replace('.', 'p') for scale in wanted)}")
    return run_name(path, head), means


def table(path, columns, least):
    head, text = first_line(path)
    lines = [line for line in text.splitlines()[1:] if line.strip()]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != list(columns):
        raise RecordError(f"{path.relative_to(ROOT)}: header {header} is not {list(columns)}")
    rows = []
    for number, row in enumerate(reader, start=3):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise RecordError(f"{path.relative_to(ROOT)} line {number}: {row} is not numeric") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path.relative_to(ROOT)} line {number}: expected {len(columns)} finite values")
        rows.append(values)
    if len(rows) < least:
        raise RecordError(f"{path.relative_to(ROOT)}: {len(rows)} rows, at least {least} expected")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RecordError(f"{path.relative_to(ROOT)}: frequencies do not rise")
    return run_name(path, head), [list(column) for column in zip(*rows)]


# ---- Figures ----

def figure_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, name, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    pyplot.close(figure)


def plot_means(pyplot, run, means):
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    scales = [0.85 + 0.3 * step / 120 for step in range(121)]
    axes.plot(scales, [bitstream.ideal_mean(scale) for scale in scales], color="0.5", linestyle="--",
              label="ideal square-wave loop, linear heating (reference only)")
    for corner in CORNERS:
        points = sorted(means[corner].items())
        axes.plot([scale for scale, _ in points], [mean for _, mean in points], marker=MARKERS[corner],
                  linestyle="-", label=f"{corner}, transistors")
    axes.set_xlabel("tau / nominal tau")
    axes.set_ylabel("mean of the last 32 of 40 bits")
    axes.set_xlim(0.85, 1.15)
    axes.set_ylim(0.3, 1.02)
    axes.set_title("Bitstream mean against tau, extracted core, controller in d_cosim")
    axes.legend(loc="upper left")
    save(pyplot, figure, "bitstream_mean.png",
         f"Source: doc/records/modulator.txt, modulator bench of the clean-clone CI run of commit {run}")


def plot_noise(pyplot, run, columns):
    frequencies, density = columns
    average = math.sqrt(sum(value * value for value in density) / len(density))
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot([value / 1e3 for value in frequencies], density, label="input-referred density")
    axes.axhline(average, color="tab:green", linestyle="--", label=f"power average {average:.2f} nV/rtHz")
    axes.axhline(NOISE_LIMIT, color="tab:red", linestyle=":", label=f"specification limit {NOISE_LIMIT:g} nV/rtHz")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_xlim(5, 15)
    axes.set_ylim(0, 22)
    axes.set_title("Input noise, chopper and transconductor, .noise in one chopper phase, tt, 27 C")
    axes.legend(loc="lower right")
    save(pyplot, figure, "noise_in.png",
         f"Source: doc/records/spectra/noise_in_tt.csv, noise bench, extracted core, tree of commit {run}")


def crossing(columns):
    frequencies, gain, phase = columns
    for index in range(1, len(gain)):
        if gain[index - 1] >= 0 > gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            at = 10 ** (low + share * (high - low))
            return at, phase[index - 1] + share * (phase[index] - phase[index - 1])
    raise RecordError(f"{LOOP.relative_to(ROOT)}: the loop gain never falls through 0 dB")


def plot_loop(pyplot, run, columns):
    frequencies, gain, phase = columns
    unity, unity_phase = crossing(columns)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT + 0.8))
    upper.semilogx(frequencies, gain)
    upper.axhline(0, color="0.5", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("Common-mode loop gain, integrator as load, tt, 27 C, extracted core")
    lower.semilogx(frequencies, phase)
    lower.axvline(unity, color="tab:red", linestyle=":",
                  label=f"unity gain {unity / 1e6:.2f} MHz, phase margin {180 + unity_phase:.1f} deg")
    lower.set_ylabel("loop phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.legend(loc="lower left")
    save(pyplot, figure, "cm_loop.png",
         f"Source: doc/records/spectra/cm_loop_tt.csv, cmloop bench, extracted core, tree of commit {run}")


def main():
    try:
        means = modulator_means(MODULATOR)
        noise = table(NOISE, ("frequency_hz", "density_nv_rthz"), 11)
        loop = table(LOOP, ("frequency_hz", "gain_db", "phase_deg"), 20)
        crossing(loop[1])
    except RecordError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    pyplot = figure_setup()
    plot_means(pyplot, *means)
    plot_noise(pyplot, *noise)
    plot_loop(pyplot, *loop)
    print("plots.py: wrote doc/bitstream_mean.png, doc/noise_in.png and doc/cm_loop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
