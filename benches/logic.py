#!/usr/bin/env python3
# =============================================================================
# logic.py   Logic testbench and reset test in Icarus
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

from caudal.logic import parse_summary
from caudal.measure import MeasureError

RTL = sorted(Path("rtl").glob("*.sv"))
BENCH = RTL + [Path("model/loop_model.sv"), Path("tests/logic/enable_order_check.sv"),
               Path("tests/logic/logic_tb.sv")]
RESET = RTL + [Path("tests/logic/reset_tb.sv")]
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def simulate(folder, name, sources):
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"{name}: iverilog failed\n{compiled.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end within {TIMEOUT} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic: {', '.join(missing)} not found", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = simulate(folder, "logic_tb", BENCH)
        figures = parse_summary(bench, ["failures", "cases"])
        reset = simulate(folder, "reset_tb", RESET)
        figures |= parse_summary(reset, ["reset_unknown_outputs"])
    except (BenchError, MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in bench.splitlines():
        if line.startswith(("FAIL", "order:")):
            print(line)
    for name in ("failures", "cases", "reset_unknown_outputs"):
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
