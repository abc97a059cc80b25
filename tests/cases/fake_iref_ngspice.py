#!/usr/bin/env python3
# The core deck prints its copy into IBL, FAKE_IBL. The bleed deck writes its wrdata file: Iref is FAKE_IREF at
# code 32 and 1.0 V, moves by FAKE_CODE_PCT from code 0 to code 63 and by FAKE_FLAT_PCT (FAKE_FLAT_PCT_63 at
# code 63) from 0.8 to 1.2 V, and Ibleed is Iref at code 32 over FAKE_RATIO. FAKE_MODE and FAKE_CORE_MODE
# break the bleed deck or the core deck.
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
core = " ptat_core" in deck
mode = os.environ.get("FAKE_CORE_MODE" if core else "FAKE_MODE", "")
if mode == "error":
    print("Error: fake simulator failure")
    sys.exit(0)
if mode == "transient":
    print("Note: Transient op started", file=sys.stderr)
if mode == "source":
    print("Note: Starting source stepping", file=sys.stderr)

if core:
    copy = {"missing": [], "twice": ["4.82410e-06", "4.82410e-06"], "garbled": ["4.82x10e-06"],
            "tiny": ["1e-12"]}.get(mode, [os.environ.get("FAKE_IBL", "4.82410e-06")])
    for value in copy:
        print(f"ibl {value}")
    sys.exit(0)
if mode == "nofile":
    sys.exit(0)

ibl = float(re.search(r"^Ibl32 0 ibl32 (\S+)$", deck, re.M)[1])
if abs(ibl - float(os.environ.get("FAKE_IBL", "4.82410e-06"))) > 1e-12:
    print(f"Error: IBL fed {ibl:g} A, not the core's copy")
sweep = re.search(r"^dc viref (\S+) (\S+) (\S+)$", deck, re.M)
first, last, step = (float(word) for word in sweep.groups())
name = re.search(r"^wrdata (\S+) ", deck, re.M)[1]
iref = float(os.environ.get("FAKE_IREF", "7.7e-6"))
ratio = float(os.environ.get("FAKE_RATIO", "1.4642313546423136"))
code_pct = float(os.environ.get("FAKE_CODE_PCT", "0"))

rows = []
volts = first
while volts <= last + step / 2:
    currents = []
    for code in (0, 32, 63):
        flat = float(os.environ.get("FAKE_FLAT_PCT_63" if code == 63 else "FAKE_FLAT_PCT", "0.01"))
        held = iref * (1 + code_pct / 100 * (code - 32) / 63)
        currents.append(held * (1 + flat / 100 * (volts - 1.0) / 0.4))
    if mode == "negative":
        currents[2] = -currents[2]
    rows.append([volts] + currents + [iref / ratio * (1 + (code - 32) * 0.0013) for code in (0, 32, 63)])
    volts += step
if mode == "short":
    rows = rows[:-1]
if mode == "repeat":
    rows[-1] = rows[-2]
text = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
if mode == "garbled":
    text = text.replace("e-06", "e-0x", 1)
Path(name).write_text(text)
