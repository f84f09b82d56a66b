import argparse
import sys

from vieko import records

LOSSES = (("drive_mw", "gate drive"), ("stage_loss_mw", "stage, ideal 2:1 loss included"),
          ("decap_mw", "decap leakage"), ("vdd_mw", "shifters from VDD"))


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is not installed (pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


# WHERE THE POWER GOES
def losses(out, png):
    points = records.runs(out, "losses")
    points.sort(key=lambda point: records.CORNERS.index(point[0]))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    labels = []
    for index, (corner, params, found, failures) in enumerate(points):
        missing = [name for name, _ in LOSSES if name not in found]
        if failures or missing:
            raise records.RecordError(f"losses at {corner}: {'; '.join(failures) or 'no ' + ', '.join(missing)}")
        bottom = 0.0
        for (name, label), colour in zip(LOSSES, ("C0", "C1", "C2", "C3")):
            axis.bar(index, found[name], bottom=bottom, color=colour, label=label if index == 0 else None)
            bottom += found[name]
        labels.append(" ".join([corner] + [f"VIN {v} V" for k, v in params.items() if k == "vin"]))
    axis.set_xticks(range(len(labels)), labels, fontsize=8)
    axis.set_ylabel("mW at 25 M toggles/s", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieko.curves")
    parser.add_argument("kind", choices=("losses",))
    parser.add_argument("out", help="the --out folder of the runs")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        losses(args.out, args.png)
    except (RuntimeError, OSError, records.RecordError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
