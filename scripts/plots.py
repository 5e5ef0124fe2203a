"""Datasheet plots from the tables that a signoff run of signoff/cruvia.toml leaves behind.

python3 scripts/plots.py RESULTS OUTDIR --run "CI run of COMMIT"
RESULTS is the configuration's run folder (build/signoff/cruvia). Every plot names the run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import linearity, wrdata  # noqa: E402

CORNERS = ("typical", "slow", "fast")
LSB = linearity.NOMINAL_LSB
DPI = 100


class PlotError(Exception):
    pass


def table(results, bench, corner, name):
    path = results / "spec" / bench / corner / name
    if not path.exists():
        raise PlotError(f"{path} is missing; run signoff on the configuration first")
    return wrdata.read(path)


def column(data, name):
    return wrdata.column(data, name)


def finish(figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}")


def transfer_plot(results, out, run):
    data = table(results, "transfer", "typical", "transfer.dat")
    codes, volts = column(data, "code"), column(data, "vout")
    inl, dnl, _ = linearity.endpoint_errors(codes, volts)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(codes, inl, lw=0.8)
    top.set_ylabel("INL (LSB)")
    top.set_title("Transfer at typical, endpoint fit, all 1024 codes (extracted array)")
    bottom.plot(codes[1:], dnl, lw=0.8, color="tab:red")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    finish(figure, out / "transfer_inl_dnl.png", run)


# bench top's codes: 0 held from the release at 0.5 us, 1023 from 4.8 us, 0 again from 6.8 us
RELEASE_US = 0.5
STEP_AT_US = 4.8


def wake_plot(results, out, run, bench="top", name="wake_and_step.png", mode=""):
    figure, (wake, step) = plt.subplots(1, 2, figsize=(8, 3.6))
    for corner in CORNERS:
        data = table(results, bench, corner, "top.dat")
        times = [time * 1e6 for time in column(data, "time")]
        load = column(data, "vload")
        window = [index for index, time in enumerate(times) if time <= STEP_AT_US]
        wake.plot([times[index] for index in window], [load[index] for index in window], lw=0.9, label=corner)
        window = [index for index, time in enumerate(times) if STEP_AT_US - 0.1 <= time <= STEP_AT_US + 2]
        step.plot([times[index] - STEP_AT_US for index in window], [load[index] for index in window], lw=0.9,
                  label=corner)
    wake.axvline(RELEASE_US, color="0.5", ls=":", lw=0.8)
    wake.set_title(f"Wake-up{mode}, PD released at {RELEASE_US:g} us, code 0")
    wake.set_xlabel("time (us)")
    wake.set_ylabel("line (V)")
    step.set_title(f"Step from code 0 to 1023{mode}")
    step.set_xlabel("time after the code step (us)")
    for axes in (wake, step):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    finish(figure, out / name, run)


def loop_plot(results, out, run, bench="loop", name="loop_gain.png", title="Loop gain into 1 kohm + 10 pF at code 512 (extracted array)"):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner in CORNERS:
        data = table(results, bench, corner, "loop.dat")
        frequency = column(data, "freq")
        gain.semilogx(frequency, column(data, "gain_db"), lw=0.9, label=corner)
        phase.semilogx(frequency, column(data, "phase"), lw=0.9, label=corner)
    gain.axhline(0, color="0.5", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(title)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
    finish(figure, out / name, run)


def wake_2x_plot(results, out, run):
    wake_plot(results, out, run, "top_2x", "wake_and_step_2x.png", " in 2x span")


def loop_2x_plot(results, out, run):
    loop_plot(results, out, run, "loop_2x", "loop_gain_2x.png", "Loop gain in 2x span at code 512, two injections")


def yield_plot(results, out, run):
    data = table(results, "model", "slow", "yield.dat")
    worst = column(data, "inl_max_lsb")
    within = sum(value <= 1.0 for value in worst) / len(worst) * 100
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.hist(worst, bins=40)
    axes.axvline(1.0, color="tab:red", lw=1)
    axes.set_xlabel("largest |INL| of the sample (LSB)")
    axes.set_ylabel("samples")
    axes.set_title(f"Model, slow, 1.14 V, -20 C: {len(worst)} samples, {within:.1f} % within 1 LSB")
    axes.grid(alpha=0.3)
    finish(figure, out / "inl_yield.png", run)


PLOTS = {"transfer": transfer_plot, "wake": wake_plot, "loop": loop_plot, "yield": yield_plot,
         "wake_2x": wake_2x_plot, "loop_2x": loop_2x_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py", description=__doc__)
    parser.add_argument("results", type=Path, help="signoff run folder of signoff/cruvia.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run that made the tables, printed on every plot")
    args = parser.parse_args(argv)
    if not args.results.is_dir():
        parser.error(f"{args.results} is not a folder")
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name, plot in PLOTS.items():
        try:
            plot(args.results, args.out, args.run)
        except (PlotError, wrdata.DataError, linearity.LinearityError) as error:
            failed.append(f"{name}: {error}")
    for line in failed:
        print(f"error: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
