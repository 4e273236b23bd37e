import pytest

from leef import measure


def write_raw(path, values, flags="real", points=1):
    lines = ["Title: op", "Date: none", "Plotname: Operating Point", f"Flags: {flags}",
             f"No. Variables: {len(values)}", f"No. Points: {points}", "Variables:"]
    for index, (name, kind, _) in enumerate(values):
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for index, (_, _, value) in enumerate(values):
        lines.append((" 0" if index == 0 else "") + f"\t{value:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


NODES = [("v(vgnd)", "voltage", 1.15), ("v(v1)", "voltage", 1.149), ("i(vsup)", "current", -9e-5)]


def test_same_point_gives_zero(tmp_path, capsys):
    first = write_raw(tmp_path / "a.raw", NODES)
    second = write_raw(tmp_path / "b.raw", NODES)
    code, out, _ = run(capsys, "start", first, second)
    assert code == 0
    assert out == "start_difference_mv = 0\n"


@pytest.mark.parametrize("order", [0, 1])
def test_largest_node_difference_in_both_orders(tmp_path, capsys, order):
    # 2.5 mV on v1 and 0.4 mV on vgnd; the current differs by far more and must not count.
    moved = [("v(vgnd)", "voltage", 1.1504), ("v(v1)", "voltage", 1.1515), ("i(vsup)", "current", -1e-3)]
    files = [write_raw(tmp_path / "a.raw", NODES), write_raw(tmp_path / "b.raw", moved)]
    code, out, err = run(capsys, "start", *(files if order == 0 else files[::-1]))
    assert code == 0
    assert float(out.split(" = ")[1]) == pytest.approx(2.5, rel=1e-6)
    assert "v(v1)" in err


def test_different_nodes_fail(tmp_path, capsys):
    first = write_raw(tmp_path / "a.raw", NODES)
    second = write_raw(tmp_path / "b.raw", NODES[:1] + [("v(v2)", "voltage", 1.149)] + NODES[2:])
    code, _, err = run(capsys, "start", first, second)
    assert code == 1
    assert "different nodes" in err


def test_garbled_raw_fails(tmp_path, capsys):
    first = write_raw(tmp_path / "a.raw", NODES)
    garbled = tmp_path / "b.raw"
    garbled.write_text(first.read_text().replace("1.149", "1.1x9"))
    code, _, err = run(capsys, "start", first, garbled)
    assert code == 1
    assert "unreadable" in err


def test_transient_raw_fails(tmp_path, capsys):
    first = write_raw(tmp_path / "a.raw", NODES)
    second = write_raw(tmp_path / "b.raw", NODES, points=2)
    code, _, err = run(capsys, "start", first, second)
    assert code == 1
    assert "2 points" in err


def test_missing_file_fails(tmp_path, capsys):
    first = write_raw(tmp_path / "a.raw", NODES)
    code, _, err = run(capsys, "start", first, tmp_path / "none.raw")
    assert code == 1
    assert "cannot read" in err
