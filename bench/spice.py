import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "betrim.va"

SPICE_TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                           r"Unable to open|no such command|is not a valid", re.M)
# Operating points that ngspice reached by source stepping, or by the transient it falls back on, read about
# 1 mV off those of gmin stepping and of the transient benches, so a deck of operating points fails on either.
OP_TROUBLE = re.compile(SPICE_TROUBLE.pattern + r"|source stepping|Transient op", re.M)


class ModelError(RuntimeError):
    """The model did not compile or did not run through."""


def compile_model(folder, source=MODEL_SOURCE):
    """The OSDI library of the Verilog-A model, compiled into folder."""
    target = Path(folder).resolve() / "betrim.osdi"
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise ModelError(f"openvaf failed on {source.name} (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def run_ngspice(folder, name, text, failure, trouble=SPICE_TROUBLE):
    """Write name.sp into folder, run it in batch and give its stdout. failure is raised when ngspice cannot start,
    exits non-zero or reports trouble in either stream.

    ngspice writes its notes to stderr, which can land inside a printed line when both streams share a file, so
    stdout goes to name.log and stderr to name.err, and results are read from stdout alone."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    except OSError as error:
        raise failure(f"cannot run ngspice on {name}.sp: {error.strerror}") from None
    output = (folder / f"{name}.log").read_text(errors="replace")
    found = [match.group(0).strip() for match in trouble.finditer(output + (folder / f"{name}.err").read_text(errors="replace"))]
    if done.returncode or found:
        raise failure(f"ngspice failed on {name}.sp (exit {done.returncode}): {found[:2]}")
    return output


def signoff_inputs(failure, names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The values of signoff's environment variables names, in order. failure is raised when one is unset."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise failure(f"{', '.join(missing)} not set: run the bench through signoff")
    return [os.environ[name] for name in names]
