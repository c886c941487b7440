"""The datasheet's plots, from the run folders that `signoff run signoff/hibiscus.toml` leaves: `make plots`.

Reads spec/model/<corner>[_sample_N]/ (codes of the model's ramp and sine), spec/startup/<corner>_sample_N/command.log
(trimmed offset and found trim code) and spec/preamp/<corner>/command.log (trim step), and writes doc/model_dnl_inl.png,
doc/model_spectrum.png and doc/offset_seeds.png. Needs matplotlib, which `make plots` installs in build/venv.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import density, spectrum  # noqa: E402
from measure import figures as figure_lines  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")


def figures(path):
    return figure_lines.read(Path(path).read_text(), path)


def codes(path):
    return [int(line) for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]


def runs(root, bench, corner):
    """Run folders of a bench at a corner: the nominal one first, then the samples in seed order."""
    base = Path(root) / "spec" / bench
    nominal = [base / corner] if (base / corner).is_dir() else []
    samples = sorted(base.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    return nominal + samples


def plot_linearity(root, out):
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    worst = None
    for corner in CORNERS:
        for folder in runs(root, "model", corner):
            ramp = folder / "codes_ramp.txt"
            if not ramp.exists():
                continue
            result = density.ramp(codes(ramp))
            if worst is None or abs(result.worst_dnl) > abs(worst[0].worst_dnl):
                worst = (result, folder.name)
    if worst is None:
        raise SystemExit(f"no model ramp codes under {root}/spec/model")
    result, name = worst
    axes[0].plot(result.codes, result.dnl, lw=0.6)
    axes[1].plot(result.codes, result.inl, lw=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Model, worst DNL of the runs ({name}): DNL {result.worst_dnl:+.2f}, INL {result.worst_inl:+.2f} LSB",
                      fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_spectrum(root, out):
    worst = None
    for corner in CORNERS:
        for folder in runs(root, "model", corner)[:1]:
            sine = folder / "codes_sine.txt"
            if sine.exists():
                record = codes(sine)
                result = spectrum.analyse(record, cycles=2035)
                if worst is None or result.sndr_db < worst[0].sndr_db:
                    worst = (result, record, folder.name)
    if worst is None:
        raise SystemExit(f"no model sine codes under {root}/spec/model")
    result, record, name = worst
    n = len(record)
    mean = sum(record) / n
    bins = spectrum.fft([c - mean for c in record])
    full_scale = (1024 / 2) ** 2 / 2
    power = [2 * abs(b) ** 2 / n ** 2 for b in bins[: n // 2]]
    db = [10 * math.log10(max(p, 1e-30) / full_scale) for p in power]
    freq = [k / n * 1000 for k in range(n // 2)]
    fig, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(freq, db, lw=0.5)
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model at {name}, 496.8 kHz at -0.5 dBFS, 4096 points: SNDR {result.sndr_db:.1f} dB, "
                   f"SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_offsets(root, out):
    fig, axis = plt.subplots(figsize=(7, 3.2))
    for corner, marker in zip(CORNERS, "os^"):
        preamp = Path(root) / "spec" / "preamp" / corner / "command.log"
        if not preamp.exists():
            raise SystemExit(f"{preamp} is missing")
        step = figures(preamp)["trim_step_mv"]
        trimmed, untrimmed = [], []
        for folder in runs(root, "startup", corner):
            if "_sample_" not in folder.name:
                continue
            values = figures(folder / "command.log")
            trimmed.append(values["residual_offset_mv"])
            untrimmed.append((32 - values["trim_code"]) * step + values["residual_offset_mv"])
        seeds = range(1, len(trimmed) + 1)
        axis.plot(seeds, untrimmed, marker, mfc="none", label=f"untrimmed, {corner}")
        axis.plot(seeds, trimmed, marker, label=f"trimmed, {corner}")
    axis.axhspan(-1, 1, color="g", alpha=0.1)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("offset at vcm (mV)")
    axis.set_title("Comparator offset before and after the start-up search (startup bench, transistors)", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff/hibiscus"
    plot_linearity(root, "doc/model_dnl_inl.png")
    plot_spectrum(root, "doc/model_spectrum.png")
    plot_offsets(root, "doc/offset_seeds.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
