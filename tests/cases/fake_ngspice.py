#!/usr/bin/env python3
# Each state reads FAKE_SLOPE x (T + 30) + FAKE_OFFSET (2 mV) - 2 mV x (code - 32), plus chop errors that
# cancel in the mean.
# sample_valid is high in the last microsecond of each of five 5 us states, avg_valid over the last two.
# The first state, which follows the operating point, carries 0.2 V more, which no reading may hold.
import os
import re
import sys
import time
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
code = int(re.search(r"\.param code=(\d+)", deck)[1])
degc = re.search(r"^option temp=(\S+)$", deck, re.M)[1]
journal = os.environ.get("FAKE_JOURNAL")
if journal:
    with open(journal, "a") as log:
        log.write(f"start {code} {degc}\n")
    time.sleep(float(os.environ.get("FAKE_SECONDS", "0")))
if os.environ.get("FAKE_MODE") == "error" or os.environ.get("FAKE_FAIL_DEGC") == degc:
    print("Error: fake simulator failure")
    sys.exit(0)
slope = float(os.environ.get("FAKE_SLOPE", "0.008"))
bow = float(os.environ.get("FAKE_BOW", "0"))
offset = float(os.environ.get("FAKE_OFFSET", "0.002"))
if os.environ.get("FAKE_MODE") != "missing" or degc != "85":
    rows = []
    for step in range(0, 2506):
        moment = step * 0.01e-6
        state = int(moment / 5e-6 + 1e-9)
        error = (0.030, -0.030, 0.012, -0.012)[state % 4] + (0.2 if state == 0 else 0.0)
        sample_valid = 1.0 if state < 5 and moment - state * 5e-6 >= 4e-6 - 1e-12 else 0.0
        avg_valid = 1.0 if state in (3, 4) and os.environ.get("FAKE_MODE") != "no_average" else 0.0
        positive = (0.52 + slope * (float(degc) + 30) + offset - 0.002 * (code - 32) + error
                    + bow * (float(degc) - 37) ** 2)
        rows.append(f"{moment:.6e} {positive:.9e} {moment:.6e} 0.52 {moment:.6e} {sample_valid} {moment:.6e} {avg_valid}")
    Path(f"code{code}_{degc}.dat").write_text("\n".join(rows) + "\n")
if journal:
    with open(journal, "a") as log:
        log.write(f"end {code} {degc}\n")
