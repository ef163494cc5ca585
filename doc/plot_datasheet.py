import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100

# the run named under each plot, in place of its folder when given
RUN_NAME = None


# RUN FOLDERS

class Run:
    """One bench's results, from a whole run or from a single-bench run."""

    def __init__(self, build, bench):
        whole = os.path.join(build, "spec")
        single = os.path.join(build + ".sim." + bench, "spec")
        if os.path.isdir(os.path.join(whole, bench)):
            self.spec = whole
            self.command = "signoff run"
            self.folder = build
        elif os.path.isdir(os.path.join(single, bench)):
            self.spec = single
            self.command = "signoff sim " + bench
            self.folder = build + ".sim." + bench
        else:
            raise LookupError(f"no run of {bench} under {build} or {build}.sim.{bench}")
        self.bench = bench
        self.values = read_values(os.path.join(self.spec, "values.csv"))

    def corner(self, name):
        path = os.path.join(self.spec, self.bench, name)
        if not os.path.isdir(path):
            raise LookupError(f"{self.bench} has no {name} run in {self.folder}")
        return path

    def corners(self, prefix):
        names = os.listdir(os.path.join(self.spec, self.bench))
        numbered = [name for name in names if name.startswith(prefix) and name[len(prefix):].isdigit()]
        return sorted(numbered, key=lambda name: int(name[len(prefix):]))

    def netlist(self):
        folders = os.listdir(os.path.join(self.spec, self.bench))
        extracted, schematic = [], []
        with open(os.path.join(self.spec, self.bench, sorted(folders)[0], "cells.spice")) as cells:
            for line in cells:
                if not line.startswith("* ") or line.startswith("* The cells"):
                    continue
                name = line[2:].strip()
                if name.endswith("extracted by Magic"):
                    extracted.append(name.split(",")[0])
                else:
                    schematic.append(name)
        if extracted and schematic:
            return ", ".join(extracted) + " extracted, other cells schematic"
        if extracted:
            return "extracted"
        return "schematic"

    def caption(self, corners):
        return f"{self.command}, {corners}, {self.netlist()} ({RUN_NAME or self.folder})"

    def value(self, row, where):
        return self.values.get((row, where))


def read_values(path):
    values = {}
    with open(path, newline="") as table:
        for line in csv.DictReader(table):
            values[(line["row"], line["where"])] = float(line["value"])
    return values


# NGSPICE OUTPUT

def read_print(path):
    """Columns of an ngspice print table, by name; pages repeat the header."""
    names, columns = None, {}
    with open(path) as table:
        for line in table:
            fields = line.split()
            if fields[:1] == ["Index"]:
                names = fields[1:]
                columns = columns or {name: [] for name in names}
                continue
            if not names or not fields or not fields[0].isdigit():
                continue
            values = [float(field) for field in fields[1:]]
            # a shorter vector leaves its cells blank, so the row is right-aligned
            for name, value in zip(names[len(names) - len(values):], values):
                columns[name].append(value)
    if not columns:
        raise ValueError(f"{path} holds no print table")
    return columns


def read_wrdata(path, count):
    """The values of COUNT vectors from wrdata, which writes a scale before each."""
    scale, vectors = [], [[] for _ in range(count)]
    with open(path) as table:
        for line in table:
            fields = [float(field) for field in line.split()]
            if len(fields) != 2 * count:
                raise ValueError(f"{path}: {len(fields)} columns, expected {2 * count}")
            scale.append(fields[0])
            for index in range(count):
                vectors[index].append(fields[2 * index + 1])
    return scale, vectors


def read_figures(path):
    figures = {}
    with open(path, errors="replace") as log:
        for line in log:
            name, equals, value = line.partition(" = ")
            if equals and name.isidentifier():
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass
    return figures


# FIGURES

def figure(title, caption, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=11, y=0.985)
    fig.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=6.5, color="0.3")
    for axis in axes[:, 0]:
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return fig, axes[:, 0]


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plot_datasheet.py"})
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_gm(build, out):
    run = Run(build, "buf_gm")
    fig, (axis,) = figure("Buffer input-stage Gm against input common mode",
                          run.caption("tt, slow and fast"))
    for corner in CORNERS:
        curve = read_print(os.path.join(run.corner(corner), "gm_curve.txt"))
        deviation = run.value("buffer_gm_flatness", corner)
        axis.plot(curve["cm"], curve["gm_us"], color=COLOURS[corner],
                  label=f"{corner}, {deviation:.1f} % from its mean")
    axis.set_xlabel("input common mode (V)", fontsize=9)
    axis.set_ylabel("Gm (uS)", fontsize=9)
    axis.set_xlim(0.3, 2.7)
    axis.legend(fontsize=8)
    save(fig, os.path.join(out, "buffer_gm.png"))


def plot_loop(build, out):
    run = Run(build, "buf_loop")
    folder = run.corner("tt")
    levels = read_print(os.path.join(folder, "loop_levels.txt"))["levels"]
    margin = run.value("buffer_phase_margin", "tt")
    fig, (gain, phase) = figure(
        f"Buffer loop gain as a follower into 2 pF, tt (least margin {margin:.1f} deg)",
        run.caption("tt"), rows=2)
    for index, level in enumerate(levels):
        frequency, (loop_db, loop_phase) = read_wrdata(os.path.join(folder, f"loop_gain_{index}"), 2)
        colour = plt.cm.viridis(index / max(1, len(levels) - 1))
        gain.semilogx(frequency, loop_db, color=colour, label=f"{level:.1f} V")
        phase.semilogx(frequency, loop_phase, color=colour)
    gain.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    gain.set_ylabel("gain (dB)", fontsize=9)
    phase.set_ylabel("phase (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    phase.set_xlim(10, 1e8)
    phase.set_ylim(-300, 0)
    gain.legend(fontsize=7, ncol=5, title="input common mode", title_fontsize=7)
    save(fig, os.path.join(out, "buffer_loop.png"))


def plot_settle(build, out):
    run = Run(build, "buf_settle")
    time, (vin, vout, rise, fall) = read_wrdata(
        os.path.join(run.corner("slow"), "settle_curve.txt"), 4)
    settle = run.value("buffer_settling", "slow")
    fig, (wave, error) = figure(
        f"Buffer settling, 2 V steps into 2 pF, slow (0.1 % in {settle:.2f} us)",
        run.caption("slow"), rows=2)
    micro = [t * 1e6 for t in time]
    wave.plot(micro, vin, color="0.6", linewidth=0.8, label="in")
    wave.plot(micro, vout, color="tab:blue", label="out")
    wave.set_ylabel("V", fontsize=9)
    wave.legend(fontsize=7, loc="center right")

    # distance to each step's final value, drawn only while that step is on
    for start, stop, distance, label in ((1.0, 4.0, rise, "rising"), (4.0, 7.0, fall, "falling")):
        points = [(t, max(d * 1e3, 1e-4)) for t, d in zip(micro, distance) if start <= t <= stop]
        error.semilogy([t for t, _ in points], [d for _, d in points], label=label)
    error.axhline(2.0, color="tab:red", linewidth=0.9, linestyle="--", label="0.1 % band (2 mV)")
    error.set_ylim(1e-3, 3e3)
    error.set_ylabel("|out - final| (mV)", fontsize=9)
    error.set_xlabel("time (us)", fontsize=9)
    error.set_xlim(0, 7)
    error.legend(fontsize=7, loc="upper right", ncol=3)
    save(fig, os.path.join(out, "buffer_settling.png"))


def plot_noise(build, out):
    run = Run(build, "noise")
    terms = [("noise_sample1_uv", "signal sample"), ("noise_freeze_uv", "reset sample"),
             ("noise_hold_uv", "hold to the ADC"), ("noise_buffer_uv", "buffer, in the hold"),
             ("read_noise_uv", "read noise")]
    fig, (axis,) = figure("Read noise at the photodiode by term (estimate from .noise)",
                          run.caption("tt, slow and fast"))
    width = 0.8 / len(CORNERS)
    for offset, corner in enumerate(CORNERS):
        figures = read_figures(os.path.join(run.corner(corner), "run.log"))
        heights = [figures[name] for name, _ in terms]
        places = [index + (offset - 1) * width for index in range(len(terms))]
        axis.bar(places, heights, width, color=COLOURS[corner], label=corner)
    axis.axhline(450, color="tab:red", linewidth=0.9, linestyle="--", label="limit 450 uV")
    axis.axhline(300, color="tab:orange", linewidth=0.9, linestyle=":", label="stretch 300 uV")
    axis.set_xticks(range(len(terms)), [label for _, label in terms], fontsize=8)
    axis.set_ylabel("uV rms", fontsize=9)
    axis.set_ylim(0, 500)
    axis.legend(fontsize=7, ncol=5, loc="upper left")
    save(fig, os.path.join(out, "read_noise.png"))


def plot_offset(build, out):
    run = Run(build, "buf_offset")
    samples = run.corners("tt_sample_")
    if not samples:
        raise LookupError(f"buf_offset has no tt mismatch samples in {run.folder}")
    fig, (axis,) = figure("Buffer output offset against output level, tt",
                          run.caption(f"{len(samples)} mismatch samples at tt"))
    for number, sample in enumerate(samples):
        curve = read_print(os.path.join(run.corner(sample), "offset_curve.txt"))
        axis.plot(curve["levels"], curve["untrimmed"], color="tab:red", alpha=0.55, linewidth=0.9,
                  marker="o", markersize=2,
                  label="mid code 16" if number == 0 else None)
        axis.plot(curve["levels"], curve["trimmed"], color="tab:blue", alpha=0.7, linewidth=0.9,
                  marker="o", markersize=2,
                  label="trimmed at 1.5 V" if number == 0 else None)
    axis.axhline(0, color="0.4", linewidth=0.8)
    axis.set_xlabel("output level (V)", fontsize=9)
    axis.set_ylabel("out - in (mV)", fontsize=9)
    axis.set_xlim(0.5, 2.5)
    axis.legend(fontsize=8)
    save(fig, os.path.join(out, "buffer_offset.png"))


def plot_trim(path, out):
    if not os.path.exists(path):
        print(f"no {path}: the trim transfer comes from the model, so doc/trim_transfer.png is not drawn")
        return
    with open(path, newline="") as table:
        rows = [(int(line["code"]), float(line["out_v"])) for line in csv.DictReader(table)]
    if not rows:
        raise ValueError(f"{path} holds no codes")
    fig, (axis,) = figure("Trim transfer of the model at tt", f"model, tt, make trim-offsets ({path})")
    axis.plot([code for code, _ in rows], [1e3 * (level - 1.5) for _, level in rows],
              marker="o", markersize=3, color="tab:blue")
    axis.axhline(0, color="0.4", linewidth=0.8)
    axis.set_xlabel("trim code", fontsize=9)
    axis.set_ylabel("out - 1.5 V (mV)", fontsize=9)
    axis.set_xlim(0, 31)
    save(fig, os.path.join(out, "trim_transfer.png"))


# MAIN

def main():
    build = sys.argv[1].rstrip("/") if len(sys.argv) > 1 else "build/signoff/column"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    transfer = sys.argv[3] if len(sys.argv) > 3 else "build/model/trim_transfer.csv"
    global RUN_NAME
    RUN_NAME = sys.argv[4] if len(sys.argv) > 4 else None
    plots = [(plot, build) for plot in (plot_gm, plot_loop, plot_settle, plot_noise, plot_offset)]
    plots.append((plot_trim, transfer))
    failed = []
    for plot, source in plots:
        try:
            plot(source, out)
        except (LookupError, OSError, ValueError) as problem:
            print(f"{plot.__name__}: {problem}", file=sys.stderr)
            failed.append(plot.__name__)
    if failed:
        print("not drawn: " + ", ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
