#!/usr/bin/env python3
# Wake sequencer through the stock flow

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "miyo_wake"
RTL = ROOT / "rtl" / "miyo_wake.sv"
PLATFORM = "ihp-sg13g2"
CORES = 2

# Liberty and wire RC scale of each corner. The flow's extraction rules are
# nominal, so the extracted RC is scaled up at slow and down at fast by about
# 11 percent, where sign-off's IHP max and min RC corners lie.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# Hooks of the flow, written beside the config
TRACKS_TCL = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# The port budgets count from the built tree, so the SDC is read again here.
POST_CTS_TCL = """\
set ::clock_tree_built 1
source $::env(WAKE_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# Fillers go in before detailed routing, so that its count covers them.
FILL_TCL = """\
filler_placement $::env(FILL_CELLS)
check_placement
"""

# One corner a session: its Liberty alone, scaled extraction, the SDC, then the worst slacks.
TIMING_TCL = """\
read_db $::env(WAKE_ODB)
read_liberty $::env(WAKE_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WAKE_RCX_RULES)
adjust_rc -res_factor $::env(WAKE_RC_SCALE) -cc_factor $::env(WAKE_RC_SCALE) \\
  -gndc_factor $::env(WAKE_RC_SCALE)
write_spef $::env(WAKE_SPEF)
read_spef $::env(WAKE_SPEF)

set ::clock_tree_built 1
read_sdc $::env(WAKE_SDC)
set_propagated_clock [all_clocks]

# Read the SPEF again, because the SDC's set_load is timed wrongly until then.
read_spef $::env(WAKE_SPEF)

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4
report_check_types -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def say(text):
    print(f"seq_flow: {text}", flush=True)


def parse_worst_slacks(text):
    """Return (setup, hold) in ns from the report_worst_slack lines of one session."""
    found = {"max": [], "min": []}
    for line in text.splitlines():
        match = re.match(r"^worst slack (max|min) (\S+)\s*$", line.strip())
        if match:
            found[match.group(1)].append(match.group(2))
    slacks = []
    for side in ("max", "min"):
        if len(found[side]) != 1:
            raise ValueError(f"expected one 'worst slack {side}' line, found {len(found[side])}")
        value = found[side][0]
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"worst slack {side} is not a number: {value!r}")
        slacks.append(float(value))
    return tuple(slacks)


def parse_route_violations(text):
    """Return the violation count from the detailed router's final metrics (JSON text)."""
    metrics = json.loads(text)
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ValueError(f"{key} missing from the route metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{key} is not a count: {value!r}")
    return value


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def stage_design(folder):
    for source in (DESIGN / "config.mk", DESIGN / "constraint.sdc", RTL):
        shutil.copy2(source, folder / source.name)
    hooks = {"tracks.tcl": TRACKS_TCL, "fastroute.tcl": FASTROUTE_TCL,
             "post_cts.tcl": POST_CTS_TCL, "fill.tcl": FILL_TCL}
    for name, text in hooks.items():
        (folder / name).write_text(text)


def run_flow(design, work, flow_home):
    # Stop at the final report, because the stock make lvs fails as installed
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={design / 'config.mk'}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", f"NUM_CORES={CORES}", "finish"]
    say("running the flow (log orfs/flow.log)")
    run(command, work / "flow.log")

    outputs = {name: work / kind / PLATFORM / "miyo_wake" / "base" / name
               for kind, name in (("results", "6_final.odb"), ("logs", "5_2_route.json"))}
    for path in outputs.values():
        if not path.is_file():
            raise RuntimeError(f"the flow left no {path}")
    return outputs


def time_corner(corner, odb, design, folder, flow_home):
    liberty, scale = CORNERS[corner]
    script = folder / "timing.tcl"
    script.write_text(TIMING_TCL)
    env = dict(os.environ,
               WAKE_ODB=str(odb),
               WAKE_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref"
                                / "sg13g2_stdcell" / "lib" / liberty),
               WAKE_RC_SCALE=str(scale),
               WAKE_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
               WAKE_SPEF=str(folder / f"{corner}.spef"),
               WAKE_SDC=str(design / "constraint.sdc"))
    log = folder / f"{corner}.log"
    say(f"timing the {corner} corner (log timing/{corner}.log)")
    run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(script)],
        log, env=env, cwd=folder)
    return parse_worst_slacks(log.read_text(errors="replace"))


def main():
    parser = argparse.ArgumentParser(description="Run miyo_wake through ORFS and time it.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args()

    out = options.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        parser.error("give --out, or run under signoff, which sets SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    run_dir = Path(out).resolve()
    start = time.monotonic()

    # Stage the design and run the flow
    design = fresh(run_dir / "design")
    stage_design(design)
    outputs = run_flow(design, fresh(run_dir / "orfs"), flow_home)
    say(f"flow done in {time.monotonic() - start:.0f} s")

    # Count violations and time each corner
    violations = parse_route_violations(outputs["5_2_route.json"].read_text())
    timing = fresh(run_dir / "timing")
    slacks = {corner: time_corner(corner, outputs["6_final.odb"], design, timing, flow_home)
              for corner in CORNERS}

    # Print the figures
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    say(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"seq_flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
