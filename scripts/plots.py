# usage: python3 scripts/plots.py [run folder of signoff run signoff/tileclock.toml]
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["ss_cold", "ss_hot", "tt", "ff_cold", "ff_hot"]
WINDOW = (218.0, 294.0)


def command_log(run, bench, corner):
    path = run / "spec" / bench / corner / "command.log"
    if not path.exists():
        sys.exit(f"plots: {path} is missing")
    return path.read_text()


def bands(text):
    found = re.findall(r"^band (\d): ([\d.]+) MHz at VC 0.2 V, ([\d.]+) MHz at VC 1.4 V", text, re.M)
    if len(found) != 4:
        sys.exit("plots: the trim log has no table of four bands")
    return {int(b): (float(low), float(high)) for b, low, high in found}


def curve(text):
    found = re.search(r"^band (\d) curve: VC ([\d. ]+) -> MHz ([\d. ]+)$", text, re.M)
    if not found:
        sys.exit("plots: the log has no tuning curve")
    vcs = [float(v) for v in found.group(2).split()]
    freqs = [float(f) for f in found.group(3).split()]
    return int(found.group(1)), vcs, freqs


def model_table(run, corner):
    path = run / "spec" / "model" / corner / f"tileclock_{corner}.tbl"
    if not path.exists():
        sys.exit(f"plots: {path} is missing")
    points = {}
    for line in path.read_text().split("\n"):
        fields = line.split("#")[0].split()
        if fields and fields[0] == "f":
            band, vc, mhz = int(fields[1]), float(fields[2]), float(fields[3])
            points.setdefault(band, []).append((vc, mhz))
    if sorted(points) != [0, 1, 2, 3]:
        sys.exit(f"plots: {path} does not hold four bands")
    return points


def duty_points(text):
    found = re.findall(r"^band \d, VC [\d.]+ V: ([\d.]+) MHz \(target \d+\), duty ([\d.]+) %", text, re.M)
    if len(found) != 3:
        sys.exit("plots: the duty log has no three duty points")
    return [(float(mhz), float(duty)) for mhz, duty in found]


def wrdata(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            sys.exit(f"plots: {path} has a short row")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tileclock")
    out = pathlib.Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)

    # every band at both ends of VC, per corner
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.axhspan(*WINDOW, color="0.85", label="218 to 294 MHz")
    for position, corner in enumerate(CORNERS):
        table = bands(command_log(run, "trim", corner))
        for band, (at_low_vc, at_high_vc) in table.items():
            x = position + (band - 1.5) * 0.18
            axes.plot([x, x], [at_high_vc, at_low_vc], lw=5, solid_capstyle="butt",
                      color=f"C{band}", label=f"band {band}" if position == 0 else None)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Frequency range of each band, VC 0.2 to 1.4 V (bench trim)")
    axes.legend(fontsize=7, ncol=5, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "coverage.png")
    plt.close(figure)

    # tuning curve of the chosen band
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(*WINDOW, color="0.85")
    for corner in CORNERS:
        band, vcs, freqs = curve(command_log(run, "macro", corner))
        axes.plot(vcs, freqs, marker="o", label=f"{corner}, band {band}")
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("clk_int frequency (MHz)")
    axes.set_title("Tuning curve in the chosen band (bench macro)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")
    plt.close(figure)

    # every band's tuning curve at every corner, from the model tables
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(10, 3.2), dpi=100, sharey=True)
    for panel, corner in zip(panels, CORNERS):
        panel.axhspan(*WINDOW, color="0.85")
        for band, points in sorted(model_table(run, corner).items()):
            panel.plot(*zip(*points), marker=".", color=f"C{band}", label=f"band {band}")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("VC (V)")
    panels[0].set_ylabel("clk_int frequency (MHz)")
    panels[-1].legend(fontsize=7)
    figure.suptitle("Tuning curves of the four bands (bench model tables)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "bands.png")
    plt.close(figure)

    # duty cycle against frequency in the chosen band
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axhspan(42, 58, color="0.9", label="42 to 58%")
    for corner in CORNERS:
        points = duty_points(command_log(run, "duty", corner))
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.set_xlabel("CLK frequency (MHz)")
    axes.set_ylabel("CLK duty cycle (%)")
    axes.set_ylim(40, 60)
    axes.set_title("Duty cycle into 0.5 pF (bench duty)")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "duty.png")
    plt.close(figure)

    # wake from EN at typical
    wave = wrdata(run / "spec" / "macro" / "tt" / "macro_wake.txt")
    time_ns = [t * 1e9 for t in wave["time"]]
    figure, rows = plt.subplots(3, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    for row, (name, label) in zip(rows, [("v(xtop.clk_int)", "clk_int"), ("v(clk)", "CLK"), ("v(ready)", "READY")]):
        row.plot(time_ns, wave[name], lw=0.6)
        row.set_ylabel(f"{label} (V)")
    rows[-1].set_xlabel("time (ns), EN rises at 20 ns")
    rows[-1].set_xlim(10, time_ns[-1])
    rows[0].set_title("Wake from EN at tt, VC set for 256 MHz (bench macro)")
    figure.tight_layout()
    figure.savefig(out / "wake.png")
    plt.close(figure)


if __name__ == "__main__":
    main()
