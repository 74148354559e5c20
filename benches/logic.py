#!/usr/bin/env python3
"""Logic bench: dunsar_digital against a behavioural channel in Icarus."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/tb_dunsar_digital.sv", "tb/dunsar_channel_model.sv", "rtl/dunsar_digital.sv"]


def fail(msg):
    print(f"logic: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic"))
    os.makedirs(run_dir, exist_ok=True)
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        fail("Icarus Verilog (iverilog, vvp) not found")
    image = os.path.join(run_dir, "tb_dunsar_digital.vvp")
    comp = subprocess.run([iverilog, "-g2012", "-Wall", "-o", image] + [os.path.join(ROOT, s) for s in SOURCES],
                          capture_output=True, text=True)
    if comp.stdout or comp.stderr:
        print((comp.stdout + comp.stderr).strip(), file=sys.stderr)
    if comp.returncode != 0 or not os.path.isfile(image):
        fail(f"iverilog exited {comp.returncode}")
    print(f"logic: simulating in {run_dir}", flush=True)
    sim = subprocess.run([vvp, "-n", image], capture_output=True, text=True, cwd=run_dir, timeout=1800)
    log = sim.stdout + sim.stderr
    with open(os.path.join(run_dir, "logic.log"), "w") as f:
        f.write(log)
    if sim.returncode != 0:
        print(log[-3000:], file=sys.stderr)
        fail(f"vvp exited {sim.returncode}")
    fails = re.findall(r"^failures = (\d+)$", log, re.M)
    times = re.findall(r"^cal_time_us = ([0-9.]+)$", log, re.M)
    if len(fails) != 1 or len(times) != 1:
        print(log[-3000:], file=sys.stderr)
        fail("summary lines `failures = N` and `cal_time_us = X` missing or repeated")
    for line in log.splitlines():
        if line.startswith(("FAIL", "summary:", "listed:")) or (line.startswith("case ") and "MISS" in line):
            print(line)
    print(f"failures = {fails[0]}")
    print(f"cal_time_us = {times[0]}")


if __name__ == "__main__":
    main()
