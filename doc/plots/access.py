# Access time against supply and temperature
import argparse
import csv
import pathlib
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIGS = ["signoff/miyo.limits.toml", "signoff/miyo.toml"]
FIGURE = "access.t_access_ns"
MODES = [(1, "fast mode (FAST = 1)"), (0, "low-power mode (FAST = 0)")]
TEMP_COLOURS = {-40.0: "tab:blue", 25.0: "tab:green", 85.0: "tab:red"}


def config():
    """The rows that judge FIGURE, and each corner's supply and temperature."""
    rows, corners = set(), {}
    for name in CONFIGS:
        data = tomllib.loads((ROOT / name).read_text())
        rows |= {s["name"] for s in data.get("spec", []) if s.get("figure") == FIGURE}
        corners |= {c["name"]: (float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])}
    if not rows:
        sys.exit(f"access.py: no row of {CONFIGS} judges {FIGURE}")
    return rows, corners


def points(run, rows, corners):
    """(corner, fast, vdd, temp) -> access time in ns, from one run's spec/values.csv."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    print(f"access.py: reading {path}")
    if not path.is_file():
        sys.exit(f"access.py: no {path}; has the run finished?")
    found = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            if line["row"] not in rows:
                continue
            corner, *settings = line["where"].split()
            vdd, temp = corners[corner]
            fast = None
            for setting in settings:
                key, value = setting.split("=")
                if key == "vdd":
                    vdd = float(value)
                elif key == "temp":
                    temp = float(value)
                elif key == "fast":
                    fast = int(float(value))
            if fast is None:
                sys.exit(f"access.py: {path}: '{line['where']}' names no mode")
            key, value = (corner, fast, vdd, temp), float(line["value"])
            if key in found and abs(found[key] - value) > 1e-9:
                sys.exit(f"access.py: {path}: two values for {line['where']}")
            found[key] = value
    if not found:
        sys.exit(f"access.py: {path} holds no row of {FIGURE}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="signoff sim output folders of the access bench at tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "access_vt.png"))
    args = parser.parse_args()

    # gather every run's points
    rows, corners = config()
    data = {}
    for run in args.runs:
        data |= points(run, rows, corners)
    names = sorted({key[0] for key in data})
    if len(names) != 1:
        sys.exit(f"access.py: the runs hold corners {names}; the plot takes one")
    data = {key[1:]: value for key, value in data.items()}
    for (fast, vdd, temp), value in sorted(data.items()):
        print(f"access.py: {names[0]} FAST={fast} {vdd:.2f} V {temp:g} C: {value:.3f} ns")

    # one panel a mode, one line a temperature
    fig, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for ax, (fast, label) in zip(axes, MODES):
        temps = sorted({t for f, _v, t in data if f == fast})
        for temp in temps:
            line = sorted((v, value) for (f, v, t), value in data.items() if f == fast and t == temp)
            ax.plot([v for v, _ in line], [value for _, value in line], marker="o",
                    color=TEMP_COLOURS.get(temp, "black"), label=f"{temp:g} C")
        ax.set_title(label, fontsize=9)
        ax.set_xlabel("VDD (V)")
        ax.set_xticks(sorted({v for _f, v, _t in data}))
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    axes[0].set_ylabel("access time, CLK to Q (ns)")
    axes[0].set_ylim(bottom=0)
    fig.suptitle(f"Read access at {names[0]} against supply and temperature", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"access.py: wrote {args.out}")


if __name__ == "__main__":
    main()
