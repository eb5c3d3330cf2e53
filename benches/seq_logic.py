#!/usr/bin/env python3
"""Wake sequencer logic benches under Icarus."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPILE_SECONDS = 120
RUN_SECONDS = 300

BENCHES = {
    "bench": {
        "top": "tb_seq",
        "sources": ["model/miyo_model.sv", "rtl/miyo_wake.sv", "model/tb_seq.sv"],
        "figures": ("scenarios", "failures"),
        "progress": "seq_bench:",
    },
    "reset": {
        "top": "tb_reset",
        "sources": ["model/miyo_model.sv", "rtl/miyo_wake.sv", "model/tb_reset.sv"],
        "figures": ("unknown_outputs",),
        "progress": "seq_reset:",
    },
}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
VERDICT = re.compile(r"^seq_bench: (PASS|FAIL) ")
SIMULATOR_ERROR = re.compile(r"^(FATAL|ERROR|VVP error|internal error)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def say(text):
    print(f"seq_logic: {text}", file=sys.stderr, flush=True)


def parse(kind, text):
    """Return the figures of one testbench log as a dict of counts."""
    names = BENCHES[kind]["figures"]
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if SIMULATOR_ERROR.match(line):
            raise BenchError(f"simulator error: {line}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line in the log")

    # Each scenario must have left exactly one verdict, and a failure a FAIL among them.
    if kind == "bench":
        verdicts = [m.group(1) for m in map(VERDICT.match, text.splitlines()) if m]
        if len(verdicts) != found["scenarios"]:
            raise BenchError(f"{len(verdicts)} PASS or FAIL lines for {found['scenarios']} scenarios")
        if ("FAIL" in verdicts) != (found["failures"] > 0):
            raise BenchError(f"failures = {found['failures']} does not match the verdicts")
    return found


def simulate(kind, folder):
    """Compile and run one testbench in folder and return its log."""
    bench = BENCHES[kind]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench['top']}.vvp"
    log = folder / f"{bench['top']}.log"
    for path in (image, log):
        if path.exists():
            path.unlink()

    # Compile
    command = ["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)]
    command += [str(ROOT / source) for source in bench["sources"]]
    say(f"compiling {bench['top']}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog took longer than {COMPILE_SECONDS} s")
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog exited with {result.returncode}, see {folder / 'compile.log'}")

    # Run
    say(f"running {bench['top']}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=RUN_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp took longer than {RUN_SECONDS} s")
    text = result.stdout + result.stderr
    log.write_text(text)
    for line in text.splitlines():
        if line.startswith(bench["progress"]):
            print(line, file=sys.stderr, flush=True)
    if result.returncode != 0:
        sys.stderr.write("\n".join(text.splitlines()[-20:]) + "\n")
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's Icarus benches.")
    parser.add_argument("kind", choices=sorted(BENCHES), help="bench: tb_seq, reset: tb_reset")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    out = options.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        parser.error("give --out, or run under signoff, which sets SIGNOFF_DIR")

    start = time.monotonic()
    text = simulate(options.kind, Path(out).resolve())
    figures = parse(options.kind, text)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    say(f"done in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"seq_logic: failed: {error}", file=sys.stderr)
        sys.exit(1)
