#!/usr/bin/env python3
# Writes the supply deck's wrdata file in the order of its sweep. At each level the four states read
# 536 mV plus that level's entry of FAKE_LEVELS (mV), plus chop errors that cancel in the mean, and VREG
# reads 2400 mV plus its entry of FAKE_VREG_LEVELS (mV), plus a chop ripple that cancels too. Every latch
# sits at the rail that its input asks for at code 32.
import os
import re
import sys
from pathlib import Path

LEVELS = (2.7, 3.0, 3.3, 3.6)
CHOP = {"00": 0.030, "01": -0.030, "11": 0.012, "10": -0.012}
RIPPLE = {"00": 0.4e-3, "01": -0.4e-3, "11": 0.1e-3, "10": -0.1e-3}


def table(deck, name):
    pairs = re.search(rf"^{name} \S+ 0 V = pwl\(v\(step\), (.*)\)$", deck, re.M)[1].split(", ")
    return [float(value) for value in pairs[1::2]]


def offsets(variable, default):
    return dict(zip(LEVELS, (float(value) * 1e-3 for value in os.environ.get(variable, default).split(","))))


deck = Path(sys.argv[-1]).read_text()
data = re.search(r"^wrdata (\S+) ", deck, re.M)[1]
mode = os.environ.get("FAKE_MODE", "")
if mode == "error":
    print("Error: fake simulator failure")
    sys.exit(0)
if mode == "transient":
    print("Note: Transient op started", file=sys.stderr)
if mode == "source":
    print("Note: Starting source stepping", file=sys.stderr)
if mode == "nofile":
    sys.exit(0)
outputs = offsets("FAKE_LEVELS", "0,0,0,0")
rails = offsets("FAKE_VREG_LEVELS", "0,0,0,0")
stuck = os.environ.get("FAKE_STUCK")
rows = []
for step, (supply, chop1, chop0) in enumerate(zip(table(deck, "Bsupply"), table(deck, "Bbit1"), table(deck, "Bbit0"))):
    state = f"{int(chop1)}{int(chop0)}"
    level = min(LEVELS, key=lambda known: abs(known - supply))
    regulated = 2.4 + rails[level] + RIPPLE[state]
    bits = [int(chop0), int(chop1)] + [(32 >> bit) & 1 for bit in range(6)]
    latches = []
    for index, bit in enumerate(bits):
        true = regulated * bit
        if stuck == f"{index} {state} {level}":
            true = regulated / 2
        latches += [true, regulated - true]
    output = 0.536 + outputs[level] + CHOP[state]
    if mode == "nan" and step == 5:
        output = float("nan")
    if mode == "level" and step == 9:
        supply = 3.1
    rows.append(" ".join(f"{value:.12e}" for value in [step, supply, chop1, chop0, output, regulated] + latches))
if mode == "short":
    rows.pop()
if mode == "repeat":
    rows[-1] = rows[-2]
if mode == "garbled":
    rows[3] = rows[3][:40] + "Note: Starting dynamic gmin stepping"
Path(data).write_text("\n".join(rows) + "\n")
