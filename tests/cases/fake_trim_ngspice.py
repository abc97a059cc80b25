#!/usr/bin/env python3
# The whole circuit prints range_out and feed lines for the codes of its loop, 536 mV at code 32 and
# FAKE_CIRCUIT_STEP_MV lower each code up. The bleed deck prints trim_out for codes 0 to 63, falling FAKE_STEP_MV a code
# (FAKE_BIG_STEP_MV at code FAKE_BIG_STEP_AT), with a note on stderr inside each line.
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
name = Path(sys.argv[-1]).stem
if os.environ.get("FAKE_FAIL_DECK") == name:
    print("Error: fake simulator failure", file=sys.stderr)
    sys.exit(0)
if os.environ.get("FAKE_TRANSIENT_DECK") == name:
    print("Note: Transient op started", file=sys.stderr)


def output(code, step, big_at=None, big=None):
    """536 mV at code 32, and the step from each code to the next is step, or big from code big_at."""
    steps = [(big if lower == big_at else step) * 1e-3 for lower in range(63)]
    return 0.536 + sum(steps[code:32]) - sum(steps[32:code])


loop = re.search(r"^foreach step (.+)$", deck, re.M)
if loop:
    step = float(os.environ.get("FAKE_CIRCUIT_STEP_MV", "2.0"))
    for code in [int(word) for word in loop[1].split()]:
        print(f"range_out {code} {output(code, step):.6f}")
        print(f"feed {code} {os.environ.get('FAKE_VREG', '2.40298')} 4.82411E-06 9.64821E-06")
else:
    step = float(os.environ.get("FAKE_STEP_MV", "2.0"))
    big_at = int(os.environ.get("FAKE_BIG_STEP_AT", "-1"))
    big = float(os.environ.get("FAKE_BIG_STEP_MV", "0"))
    offset = float(os.environ.get("FAKE_OFFSET_MV", "0")) * 1e-3
    for code in range(64):
        if str(code) != os.environ.get("FAKE_SKIP_CODE"):
            # A note on stderr in the middle of each line, as ngspice's gmin stepping writes them.
            print(f"trim_out {code} 0", end="", flush=True)
            print("Note: Starting dynamic gmin stepping", file=sys.stderr, flush=True)
            print(f"{output(code, step, big_at, big) + offset:.6f}"[1:], flush=True)
