"""logic: the Icarus benches of lfp_ctrl (bench/logic/): the self-checking bench against its
reference model, and the reset test. Prints `failures = N` and `unknowns = N` (rows logic_bench
and logic_reset). A command bench with no corners: the RTL has no process, supply or temperature.
Works in $SIGNOFF_DIR (default build/logic); exits non-zero when a compile or run fails or a
figure is missing from a run's output.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lfp_ctrl.sv"
BENCHES = {
    "failures": ROOT / "bench" / "logic" / "lfp_ctrl_tb.sv",
    "unknowns": ROOT / "bench" / "logic" / "lfp_ctrl_reset_tb.sv",
}


def run(cmd, folder, log):
    with open(folder / log, "w") as f:
        p = subprocess.run(cmd, cwd=folder, stdout=f, stderr=subprocess.STDOUT, timeout=600)
    text = (folder / log).read_text()
    if p.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, cmd))} exited {p.returncode}:\n{text[-2000:]}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for name, tb in BENCHES.items():
            vvp = folder / f"{tb.stem}.vvp"
            run(["iverilog", "-g2012", "-o", str(vvp), str(RTL), str(tb)], folder, f"{tb.stem}.compile.log")
            text = run(["vvp", "-n", str(vvp)], folder, f"{tb.stem}.log")
            found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
            if len(found) != 1:
                raise RuntimeError(f"{tb.name}: no single '{name} = N' line in its output")
            for line in text.splitlines():
                if line.startswith(("MISS", "UNKNOWN")):
                    print(line, file=sys.stderr)
            figures[name] = int(found[0])
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as exc:
        print(f"logic: no figure: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
