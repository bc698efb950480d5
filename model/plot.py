import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = {
    "ring_white": "ring, white",
    "ring_flicker": "ring, flicker",
    "filter": "loop filter (R2)",
    "total": "all sources",
}


def draw(record, out, run):
    curves = record["curves"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    offsets, level = curves["free_running"]
    axes.semilogx(offsets, level, color="0.6", linestyle="--", label="ring running free")
    for key, label in LABELS.items():
        if key not in curves:
            raise KeyError(f"no curve {key} in the model record")
        frequencies, values = curves[key]
        axes.semilogx(frequencies, values, label=label, color="black" if key == "total" else None,
                      linewidth=1.6 if key == "total" else 1.0)
    axes.axvspan(10e3, 100e6, color="0.93", zorder=0)
    axes.set_xlim(10e3, 1e9)
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    figures = record["figures"]
    axes.set_title(f"Output phase noise by source, {record['corner']} "
                   f"(RJ {figures['rj_ps']:.2f} ps rms, 10 kHz to 100 MHz)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, f"{run}; model estimate from impulse sensitivities and .noise of the schematic",
                fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="phase noise by source from a model bench record (model.json)")
    parser.add_argument("record")
    parser.add_argument("out")
    parser.add_argument("--run", default="signoff sim signoff/bulrush.toml model --corner ss")
    args = parser.parse_args()
    try:
        record = json.loads(Path(args.record).read_text())
        draw(record, args.out, args.run)
    except (OSError, KeyError, ValueError) as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
