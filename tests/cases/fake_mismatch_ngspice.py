#!/usr/bin/env python3
# Writes each wrdata file of the mismatch deck: the four states at its temperature read
# FAKE_SLOPE x (T + 30) + FAKE_OFFSET (2 mV) - 2 mV x (code - 32) + FAKE_BOW x (T - 37)^2, plus chop errors
# that cancel in the mean, with VREG at 2.4 V and every latch at the rail that its input asks for.
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
code = int(re.search(r"^\.param code=(\d+)$", deck, re.M)[1])
temperatures = re.findall(r"^option temp=(\S+)$", deck, re.M)
files = re.findall(r"^wrdata (\S+) ", deck, re.M)
mode = os.environ.get("FAKE_MODE", "")
journal = os.environ.get("FAKE_JOURNAL")
if journal:
    with open(journal, "a") as log:
        log.write(f"run {code} {' '.join(temperatures)}\n")
if mode == "error":
    print("Error: fake simulator failure")
    sys.exit(0)
if mode == "transient":
    print("Note: Transient op started", file=sys.stderr)
if mode == "source":
    print("Note: Starting source stepping", file=sys.stderr)
slope = float(os.environ.get("FAKE_SLOPE", "0.008"))
bow = float(os.environ.get("FAKE_BOW", "0"))
offset = float(os.environ.get("FAKE_OFFSET", "0.002"))
chop = (0.030, -0.030, 0.012, -0.012)
# Rows in the order of the deck's nested sweep, CHOP0 inside CHOP1: states 00, 01, 10 and 11.
for degc, name in zip(temperatures, files):
    degc = float(degc)
    rows = []
    for chop1, chop0 in [(0, 0), (0, 1), (1, 0), (1, 1)][:3 if mode == "short" else 4]:
        state = ("00", "01", "11", "10").index(f"{chop1}{chop0}")
        bits = [chop0, chop1] + [(code >> bit) & 1 for bit in range(6)]
        latches = []
        for index, bit in enumerate(bits):
            true = 2.4 * bit
            if os.environ.get("FAKE_STUCK") == str(index) and f"{chop1}{chop0}" == os.environ.get("FAKE_STUCK_STATE"):
                true = 1.2
            latches += [true, 2.4 - true]
        output = slope * (degc + 30) + offset - 0.002 * (code - 32) + chop[state] + bow * (degc - 37) ** 2
        if mode == "nan" and degc == 85:
            output = float("nan")
        rows.append(" ".join(f"{value:.9e}" for value in [chop0, output, chop1, 2.4] + latches))
    Path(name).write_text("\n".join(rows) + "\n")
