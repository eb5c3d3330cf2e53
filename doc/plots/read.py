# Read waveform at ss, both modes
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from measure import Table, crossing_into, crossings  # noqa: E402

FIRST_EDGE_NS = 5.0
WINDOW_NS = (4.5, 12.5)
LANES = [("CLK", [("v(clk)", "black")]), ("WL15", [("v(xdut.wl15)", "tab:blue")]),
         ("DL3, DLB3", [("v(xdut.dl3)", "tab:green"), ("v(xdut.dlb3)", "tab:olive")]),
         ("SAE", [("v(xdut.sae)", "tab:red")]), ("Q3", [("v(q3)", "tab:purple")])]
LANE_PITCH = 1.5       # V between lanes
MODES = [("path_fast", "fast mode (FAST = 1)"), ("path_low", "low-power mode (FAST = 0)")]


def access_ns(table, vdd):
    """CLK at 50% to Q3 within 10% of VDD, for the first read (0 to 1)."""
    t0 = (FIRST_EDGE_NS - 1.0) * 1e-9
    t_clk = crossings(table, "v(clk)", vdd / 2, True, t0, t0 + 2e-9)[0]
    t_q = crossing_into(table, "v(q3)", t_clk, WINDOW_NS[1] * 1e-9, 1, vdd)
    return None if t_q is None else (t_q - t_clk) * 1e9



def corner(run):
    """The corner's name and temperature from the header that signoff wrote."""
    lines = (pathlib.Path(run) / "header.spice").read_text().split("\n")
    temps = [line.split()[1] for line in lines if line.startswith(".temp ")]
    if not lines[0].startswith("* ") or len(temps) != 1:
        sys.exit(f"read.py: {run}/header.spice names no corner and temperature")
    return lines[0][2:].strip(), float(temps[0])

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the model bench's folder for one corner (holds path_fast, path_low)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "read_ss.png"))
    args = parser.parse_args()

    # read both tables
    corner_name, temp = corner(args.run)
    tables = []
    for folder, label in MODES:
        path = pathlib.Path(args.run) / folder / "path.dat"
        print(f"read.py: reading {path}")
        tables.append((Table(path), label))

    # one panel a mode, each signal in its own lane
    fig, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for ax, (table, label) in zip(axes, tables):
        vdd = table.supply()
        t_ns = [t * 1e9 for t in table.t]
        for k, (lane, traces) in enumerate(LANES):
            offset = (len(LANES) - 1 - k) * LANE_PITCH
            for name, colour in traces:
                ax.plot(t_ns, [v + offset for v in table[name]], color=colour, linewidth=1.1)
            ax.axhline(offset, color="grey", linewidth=0.4)
        t_access = access_ns(table, vdd)
        note = label
        if t_access is not None:
            note += f"\nCLK to Q3: {t_access:.2f} ns"
            ax.axvline(FIRST_EDGE_NS + t_access, color="grey", linestyle=":", linewidth=0.9)
        ax.set_title(note, fontsize=9)
        ax.set_xlabel("time (ns)")
        ax.set_xlim(*WINDOW_NS)
        ax.grid(axis="x", alpha=0.3)
    axes[0].set_yticks([(len(LANES) - 1 - k) * LANE_PITCH + vdd / 2 for k in range(len(LANES))])
    axes[0].set_yticklabels([lane for lane, _ in LANES])
    axes[0].tick_params(axis="y", length=0)
    fig.suptitle(f"Read of a 1 on bit 3 (row 15, the far end), {corner_name}, {vdd:.2f} V, {temp:g} C, "
                 f"CLK edge at 5 ns\n"
                 f"each lane spans 0 to {vdd:.2f} V (DL3 green, DLB3 olive)", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"read.py: wrote {args.out}")


if __name__ == "__main__":
    main()
