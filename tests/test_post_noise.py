"""The noise bench's operating-point check (lfp.post noise_op): a known answer, unequal values in
both orders, missing and garbled files."""
import pytest

from lfp import post

NODES = {"gp": "v(xdut.xch.gp)", "gn": "v(xdut.xch.gn)", "op": "v(xdut.op)", "on": "v(xdut.on)",
         "x1p": "v(xdut.xch.xcore.x1p)", "x1n": "v(xdut.xch.xcore.x1n)"}
AT_OP = {"gp": 0.7735, "gn": 0.7736, "op": 0.7736, "on": 0.7735, "x1p": 0.6650, "x1n": 0.6651}
FILES = post.NOISE_OP_FILES


def _wrdata(path, scale, rows):
    """rows: (scale value, {node: value}) in wrdata's layout (wr_singlescale, wr_vecnames)."""
    head = [scale] + [NODES[k] for k in NODES]
    lines = [" ".join(f"{h:<24}" for h in head)]
    for x, vals in rows:
        lines.append(" ".join(f"{v:.15e}" for v in [x] + [vals[k] for k in NODES]))
    path.write_text("\n".join(lines) + "\n")


def _run(tmp_path, ops=None, start=None, end=None, tsettle=1e-3):
    """ops: {file name: {node: value}} changes to AT_OP in that operating point; start, end:
    changes to AT_OP at the transient's first and last points."""
    (tmp_path / "run.sp").write_text("* noise\n.param tsettle=1m\n.param vdd=1.8\n")
    for name in FILES:
        _wrdata(tmp_path / name, "incm", [(0.9, dict(AT_OP, **(ops or {}).get(name, {})))])
    rows = [(0.0, dict(AT_OP, **(start or {}))), (tsettle / 2, AT_OP),
            (tsettle, dict(AT_OP, **(end or {})))]
    _wrdata(tmp_path / "tran.txt", "time", rows)
    return post.Run(tmp_path)


def test_known_answer(tmp_path):
    # x1p ends 1 mV high, op starts 2 mV low; gp - on and gn - op are 0
    r = post.noise_op(_run(tmp_path, start={"op": AT_OP["op"] - 2e-3},
                           end={"x1p": AT_OP["x1p"] + 1e-3}))
    assert r["op_tran_mv"] == pytest.approx(2.0, abs=1e-6)
    assert r["op_dc_mv"] == pytest.approx(0.0, abs=1e-6)
    # the .noise's point 3 mV off in x1n and in gp: against the transient and the DC condition
    r = post.noise_op(_run(tmp_path, ops={"noise_op.txt": {"x1n": AT_OP["x1n"] - 3e-3,
                                                           "gp": AT_OP["on"] + 3e-3}}))
    assert r["op_tran_mv"] == pytest.approx(3.0, abs=1e-6)
    assert r["op_dc_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("node", list(NODES))
def test_transient_end_off_fails_both_orders(tmp_path, node, sign):
    with pytest.raises(post.BenchError, match=f"v\\({node}\\)"):
        post.noise_op(_run(tmp_path, end={node: AT_OP[node] + sign * 6e-3}))


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("name", FILES)
def test_one_operating_point_off_fails_both_orders(tmp_path, name, sign):
    # one analysis's own point (the .noise's, say) away from the others and the transient
    with pytest.raises(post.BenchError, match=name):
        post.noise_op(_run(tmp_path, ops={name: {"x1p": AT_OP["x1p"] + sign * 6e-3}}))


@pytest.mark.parametrize("sign", [+1, -1])
def test_transient_start_off_fails_both_orders(tmp_path, sign):
    # a transient that did not start from the .op (its own operating point solved elsewhere)
    with pytest.raises(post.BenchError, match="start"):
        post.noise_op(_run(tmp_path, start={"gp": AT_OP["gp"] + sign * 0.6}))


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("a,b", [("gp", "on"), ("gn", "op")])
def test_inputs_off_their_dc_condition_fail_both_orders(tmp_path, a, b, sign):
    # the fallback's state: an OTA input 0.34 V off its output, held there through the transient
    v = AT_OP[b] + sign * 0.34
    run = _run(tmp_path, ops={n: {a: v} for n in FILES}, start={a: v}, end={a: v})
    with pytest.raises(post.BenchError, match=f"v\\({a}\\) - v\\({b}\\)"):
        post.noise_op(run)


def test_limit_is_named(tmp_path):
    assert post.NOISE_OP_MAX == 5e-3
    post.noise_op(_run(tmp_path, end={"on": AT_OP["on"] + 4.9e-3}))
    with pytest.raises(post.BenchError):
        post.noise_op(_run(tmp_path, end={"on": AT_OP["on"] + 5.1e-3}))


@pytest.mark.parametrize("name", FILES + ("tran.txt",))
def test_missing_file_fails(tmp_path, name):
    run = _run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(post.BenchError, match="does not exist"):
        post.noise_op(run)


@pytest.mark.parametrize("name", FILES + ("tran.txt",))
def test_garbled_file_fails(tmp_path, name):
    run = _run(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[1] = lines[1].rsplit(" ", 1)[0]                 # a short row
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(post.BenchError):
        post.noise_op(run)
    run = _run(tmp_path)
    text = (tmp_path / name).read_text().replace("7.7", "7.x", 1)   # not a number
    (tmp_path / name).write_text(text)
    with pytest.raises(post.BenchError):
        post.noise_op(run)


def test_non_finite_value_fails(tmp_path):
    run = _run(tmp_path)
    text = (tmp_path / "tran.txt").read_text().splitlines()
    parts = text[-1].split()
    parts[3] = "nan"
    text[-1] = " ".join(parts)
    (tmp_path / "tran.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(post.BenchError, match="not finite"):
        post.noise_op(run)


def test_missing_node_two_rows_and_short_transient_fail(tmp_path):
    run = _run(tmp_path)
    text = (tmp_path / "op.txt").read_text().replace("v(xdut.xch.xcore.x1n)", "v(xdut.xch.x1z)")
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(post.BenchError, match="x1n"):
        post.noise_op(run)
    run = _run(tmp_path)
    _wrdata(tmp_path / "ac_op.txt", "incm", [(0.9, AT_OP), (0.9, AT_OP)])
    with pytest.raises(post.BenchError, match="rows"):
        post.noise_op(run)
    # a transient that stopped before tsettle (ngspice gave up on a time step)
    with pytest.raises(post.BenchError, match="tsettle"):
        post.noise_op(_run(tmp_path, tsettle=0.4e-3))
