#!/usr/bin/env python3
# Each state reads FAKE_SLOPE x (T + 30) + 2 mV - 2 mV x (code - 32), plus chop errors that cancel in the mean.
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
if os.environ.get("FAKE_MODE") == "error":
    print("Error: fake simulator failure")
    sys.exit(0)
code = int(re.search(r"\.param code=(\d+)", deck)[1])
temperatures = re.search(r"foreach degc (.*)", deck)[1].split()
slope = float(os.environ.get("FAKE_SLOPE", "0.008"))
for degc in temperatures:
    if os.environ.get("FAKE_MODE") == "missing" and degc == temperatures[-1]:
        continue
    rows = []
    for step in range(0, 251):
        time = step * 0.1e-6
        error = (0.030, -0.030, 0.012, -0.012)[int(time / 5e-6) % 4]
        positive = 0.52 + slope * (float(degc) + 30) + 0.002 - 0.002 * (code - 32) + error
        rows.append(f"{time:.6e} {positive:.9e} {time:.6e} 0.52")
    Path(f"code{code}_{degc}.dat").write_text("\n".join(rows) + "\n")
