# Wake plot, first wake from power-up
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import stim  # noqa: E402
from measure import Table  # noqa: E402

BEFORE_NS = 5.0
AFTER_NS = 40.0
VOLTAGES = [("v(sleep)", "SLEEP", "tab:grey"), ("v(xdut.vddp)", "VDDP", "tab:blue"),
            ("v(xdut.hm_n)", "HM_N", "tab:orange"), ("v(ready)", "READY", "tab:green")]


def run_title(folder):
    """The run's corner line, as signoff wrote it at the top of the deck."""
    first = (pathlib.Path(folder) / "run.sp").read_text().split("\n")[0]
    if not first.startswith("* run at "):
        sys.exit(f"wake.py: {folder}/run.sp does not start with the corner line")
    return ", ".join(first[len("* run at "):].split(", ")[:3])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the wake bench's folder for one row (holds wake.dat and run.sp)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wake_ff.png"))
    args = parser.parse_args()

    # read the table
    path = pathlib.Path(args.run) / "wake.dat"
    print(f"wake.py: reading {path}")
    table = Table(path)
    where = run_title(args.run)
    vdd = table.supply()

    # the first wake's window and the sequencer's edges
    releases, accesses, *_ = stim.wake_plan()
    t_release = releases[0][0]
    weak = min(a.edge for a in accesses if a.tag == "refused")
    t0, t1 = t_release - BEFORE_NS, t_release + AFTER_NS
    keep = [k for k, t in enumerate(table.t) if t0 <= t * 1e9 <= t1]
    t_ns = [table.t[k] * 1e9 for k in keep]

    # voltages above, supply current below
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    clk = table["v(clk)"]
    top.plot(t_ns, [clk[k] for k in keep], color="lightgrey", linewidth=0.8, label="CLK")
    for name, label, colour in VOLTAGES:
        v = table[name]
        top.plot(t_ns, [v[k] for k in keep], color=colour, linewidth=1.4, label=label)
    top.set_ylabel("V")
    top.set_ylim(-0.1, vdd + 0.1)
    top.legend(fontsize=7, ncol=5, loc="lower left", bbox_to_anchor=(0.0, 1.0), frameon=False)
    current = table["i(vdd)"]
    bottom.plot(t_ns, [-current[k] * 1e3 for k in keep], color="tab:red", linewidth=1.1)
    bottom.set_ylabel("supply current (mA)")
    bottom.set_xlabel("time (ns)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
        for edge in (weak, weak + 1):
            ax.axvline(stim.edge_ns(edge), color="black", linestyle=":", linewidth=0.8)
    for edge, label in ((weak, "HW_N low: weak leg on"), (weak + 1, "HM_N low: main leg on, CLAMP off")):
        bottom.text(stim.edge_ns(edge) + 0.3, 0.95, label, fontsize=7, va="top",
                    transform=bottom.get_xaxis_transform())
    bottom.set_xlim(t0, t1)
    fig.suptitle(f"Wake from power-up, {where}, SLEEP released at {t_release:.1f} ns", fontsize=10, y=0.99)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wake.py: wrote {args.out}")


if __name__ == "__main__":
    main()
