import argparse
import sys

from vieko import waveform

TRACES = (("vout", "VOUT (V)"), ("phase", "PHASE (V)"), ("vring", "VRING (V)"), ("ready", "READY (V)"))


def plot(wave_path, png_path):
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is not installed (pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    wave = waveform.read(wave_path)
    traces = [(name, label) for name, label in TRACES if name in wave]
    if not traces:
        raise waveform.WaveformError(f"{wave_path}: none of {', '.join(name for name, _ in TRACES)}")

    figure, axes = pyplot.subplots(len(traces), 1, sharex=True, squeeze=False, figsize=(8, 5), dpi=100)
    time_us = 1e6 * wave["time"]
    for axis, (name, label) in zip(axes[:, 0], traces):
        axis.plot(time_us, wave[name], linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1, 0].set_xlabel("time (us)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieko.plot")
    parser.add_argument("wave", help="ngspice wrdata file")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)
    try:
        plot(args.wave, args.png)
    except (RuntimeError, OSError, waveform.WaveformError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
