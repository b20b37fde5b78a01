"""The ripple command bench's `cell` list in signoff/lfp.toml against what it needs: the analog
cells that bench/ripple.py asks signoff for, and every kit cell that the synthesised lfp_ctrl
(build/lfp_ctrl.spice, made by `make logic`) instantiates. A list that misses a cell would leave
the deck without it; one that names a cell the logic no longer uses is stale."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ripple  # noqa: E402


def _ripple_cells():
    cfg = tomllib.loads((ROOT / "signoff" / "lfp.toml").read_text())
    benches = [b for b in cfg["bench"] if b["name"] == "ripple"]
    assert len(benches) == 1, "signoff/lfp.toml must have one ripple bench"
    return benches[0]["cell"]


def test_ripple_lists_every_kit_cell_of_the_logic():
    net = ROOT / "build" / "lfp_ctrl.spice"
    assert net.is_file(), "build/lfp_ctrl.spice is missing: run `make logic` first"
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", net.read_text(), re.M))
    assert used, "no kit cell found in build/lfp_ctrl.spice"
    listed = {c for c in _ripple_cells() if c.startswith("sky130_fd_sc_hd__")}
    assert listed == used, (f"missing: {sorted(used - listed)}; stale: {sorted(listed - used)}")


def test_ripple_lists_the_analog_cells_its_decks_need():
    listed = {c for c in _ripple_cells() if not c.startswith("sky130_fd_sc_hd__")}
    assert listed == set(ripple.NEED)


def test_model_lists_the_same_cells_as_ripple():
    # bench/model.py runs the same transistor trim as bench/ripple.py, plus decks of the analog
    # blocks and lfp_chan_open (its loop block run), so it needs the same cells
    cfg = tomllib.loads((ROOT / "signoff" / "lfp.toml").read_text())
    benches = [b for b in cfg["bench"] if b["name"] == "model"]
    assert len(benches) == 1, "signoff/lfp.toml must have one model bench"
    assert sorted(benches[0]["cell"]) == sorted(_ripple_cells())
