import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ("ss_cold_bcs", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs", "ff_hot_wcs")
BENCHES = (("betrim", "regloop"), ("betrim", "regloop_light"), ("betrim", "bleedloop"), ("betrim", "coreloop"),
           ("ptat_core", "chopsettle"), ("betrim", "startup"), ("betrim", "supply"))
OUT = Path("build/crossings")


def run(config, bench, corner):
    folder = OUT / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", "-j", "1", f"crossings/{config}.toml", bench, "--corner", corner, "--out", str(folder)],
                          capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith((bench, "row "))]
    if done.returncode or not lines:
        lines.append(f"{bench} {corner}: FAILED (exit {done.returncode}) {done.stderr.strip()[-300:]}")
    return lines


def main(jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    runs = [(config, bench, corner) for config, bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda args: run(*args), runs))
    text = "\n".join(line for lines in results for line in lines) + "\n"
    (OUT / "results.txt").write_text(text)
    print(text, end="")
    return 1 if "FAILED" in text else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 3))
