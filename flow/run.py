"""flow: lfp_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd) with
flow/config.mk and flow/constraint.sdc, to the routed 6_final; prints the worst setup and hold
slack over the slow and fast corners (ns) and the routing's DRC and antenna violations.

A command bench with no corners (signoff/lfp.toml, bench flow): the flow times its own two
corners in one run. Works in $SIGNOFF_DIR (default build/flow). Exits non-zero when the flow
fails or a figure is missing from its reports.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"


def report(path, keys):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise RuntimeError(f"cannot read {path}: {exc}") from exc
    missing = [k for k in keys if k not in data]
    if missing:
        raise RuntimeError(f"{path.name} has no {', '.join(missing)}")
    return [float(data[k]) for k in keys]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("flow: no OpenROAD flow: FLOW_HOME is unset or has no Makefile", file=sys.stderr)
        return 1
    env = dict(os.environ, FLOW_DIR=str(FLOW), RTL_DIR=str(ROOT / "rtl"), WORK_HOME=str(work),
               TMPDIR="/tmp")
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
           f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}"]
    with open(work / "flow.log", "w") as log:
        p = subprocess.run(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        tail = (work / "flow.log").read_text()[-3000:]
        print(f"flow: make exited {p.returncode}; the log's end:\n{tail}", file=sys.stderr)
        return 1
    logs = work / "logs" / "sky130hd" / "lfp_ctrl" / "base"
    try:
        setup, hold = report(logs / "6_report.json",
                             ["finish__timing__setup__ws", "finish__timing__hold__ws"])
        drc, ant_nets, ant_pins = report(logs / "5_2_route.json",
                                         ["detailedroute__route__drc_errors",
                                          "detailedroute__antenna__violating__nets",
                                          "detailedroute__antenna__violating__pins"])
    except RuntimeError as exc:
        print(f"flow: no figure: {exc}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.6g}")
    print(f"hold_slack_ns = {hold:.6g}")
    print(f"drc_errors = {int(drc)}")
    print(f"antenna_nets = {int(ant_nets)}")
    print(f"violations = {int(drc + ant_nets + ant_pins)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
