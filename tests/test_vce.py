from pathlib import Path

import numpy as np
import pytest

from leef import measure, netlist
from leef.wrdata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# three npn13G2 of the filter and one of a bench load, as `listing e` prints them
LISTING = """\
  1484 : q.xa.xdut.xc1.xq1.qnpn13g2 xa.xdut.xc1.c1 xa.xdut.xc1.b1 0 xa.xdut.xc1.xq1.s1 xa.xdut.xc1.xq1.t xa.xdut.xc1.xq1:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  1484 : q.xa.xdut.xc1.xq2.qnpn13g2 xa.xdut.xc1.c2 xa.xdut.xc1.b2 vga xa.xdut.xc1.xq2.s1 xa.xdut.xc1.xq2.t xa.xdut.xc1.xq2:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  1484 : q.xa.xdut.xc2.xq3.qnpn13g2 xa.xdut.xc2.c3 vga xa.xdut.xc2.e3 xa.xdut.xc2.xq3.s1 xa.xdut.xc2.xq3.t xa.xdut.xc2.xq3:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  1484 : q.xla.xq1.qnpn13g2 xla.c vga 0 xla.xq1.s1 xla.xq1.t xla.xq1:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  1490 : .model xa.xdut.xc1.xq1:npn13g2_nx_vbic npn level = 9
"""

DEVICES = [("xa.xdut.xc1.xq1", "xa.xdut.xc1.c1", "0"),
           ("xa.xdut.xc1.xq2", "xa.xdut.xc1.c2", "vga"),
           ("xa.xdut.xc2.xq3", "xa.xdut.xc2.c3", "xa.xdut.xc2.e3")]


def write_list(path, devices=DEVICES):
    path.write_text("\n".join(netlist.control_lines(devices)) + "\n")
    return path


def write_table(path, peaks, start=0.0):
    # One ramp a device up to its peak at its own time, then down; `start` replaces the first sample.
    time = np.linspace(0, 1e-6, 101)
    names, columns = ["time"], [time]
    for device, (value, at) in peaks.items():
        names.append(netlist.vector_name(device))
        column = value - np.abs(time - at) * 1e5
        if start:
            column[0] = start
        columns.append(column)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_generated_list_is_current():
    # bench/wake_vce.spice must be what the generator gives for the cells as committed
    assert netlist.main(["--check"]) == 0


def test_generated_list_covers_every_npn_of_the_cells():
    devices = netlist.npn_devices(netlist.read_subcircuits())
    listed = netlist.read_control_lines(ROOT / "bench" / "wake_vce.spice")
    assert {path for path, _, _ in devices} == set(listed)
    # 88 npn13G2 under the filter instance of the wake deck, 36 of them in the 4:32 PTAT core
    assert len(devices) == 88


def test_listing_gives_the_filter_devices_and_their_nets(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    devices = netlist.read_listing(listing)
    assert devices == {path: (collector, emitter) for path, collector, emitter in DEVICES}


def test_list_and_listing_agree(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice"))
    assert netlist.compare(netlist.read_listing(listing), expected) == []


def test_device_missing_from_the_list_is_reported(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice", DEVICES[:2]))
    problems = netlist.compare(netlist.read_listing(listing), expected)
    assert problems == ["xa.xdut.xc2.xq3: ran but has no Vce vector"]


def test_wrong_emitter_in_the_list_is_reported(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    devices = DEVICES[:2] + [("xa.xdut.xc2.xq3", "xa.xdut.xc2.c3", "vga")]
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice", devices))
    problems = netlist.compare(netlist.read_listing(listing), expected)
    assert len(problems) == 1 and "xa.xdut.xc2.xq3" in problems[0]


def test_renamed_device_with_the_same_nets_is_accepted(tmp_path):
    # An extracted block names its devices anew, but its nets are those of the schematic.
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING.replace("xc1.xq2.", "xc1.x100."))
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice"))
    assert netlist.compare(netlist.read_listing(listing), expected) == []


def test_renamed_device_with_other_nets_is_reported(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING.replace("xc1.xq2.qnpn13g2 xa.xdut.xc1.c2", "xc1.x100.qnpn13g2 xa.xdut.xc1.c9"))
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice"))
    problems = netlist.compare(netlist.read_listing(listing), expected)
    assert problems == ["xa.xdut.xc1.x100: ran but has no Vce vector",
                        "xa.xdut.xc1.xq2: in the Vce list but not in the netlist that ran"]


def test_empty_or_garbled_list_fails(tmp_path):
    path = tmp_path / "vce.spice"
    path.write_text("* nothing\n")
    with pytest.raises(netlist.NetlistError, match="no device vectors"):
        netlist.read_control_lines(path)
    path.write_text("let xa__xq1 = v(a) + v(b)\n")
    with pytest.raises(netlist.NetlistError, match="unreadable"):
        netlist.read_control_lines(path)
    listing = tmp_path / "listing.txt"
    listing.write_text("garbage\n")
    with pytest.raises(netlist.NetlistError, match="no bipolar device"):
        netlist.read_listing(listing)


# peak over the records
@pytest.mark.parametrize("first, second", [((1.1, 0.3e-6), (0.9, 0.7e-6)), ((0.9, 0.3e-6), (1.1, 0.7e-6))])
def test_peak_in_either_order(tmp_path, first, second):
    names = [path for path, _, _ in DEVICES]
    table = write_table(tmp_path / "a.txt", {names[0]: first, names[1]: second, names[2]: (0.5, 0.5e-6)})
    figures, _ = measure.peak_vce([read_wrdata(table)], names)
    best = max(first, second)
    assert figures["vce_peak_v"] == pytest.approx(best[0])
    assert figures["vce_peak_us"] == pytest.approx(best[1] * 1e6)


def test_peak_across_two_records(tmp_path):
    names = [path for path, _, _ in DEVICES]
    low = write_table(tmp_path / "a.txt", {name: (0.8, 0.2e-6) for name in names})
    high = write_table(tmp_path / "b.txt", {names[0]: (0.8, 0.2e-6), names[1]: (1.3, 0.6e-6), names[2]: (0.8, 0.2e-6)})
    figures, peaks = measure.peak_vce([read_wrdata(low), read_wrdata(high)], names)
    assert figures["vce_peak_v"] == pytest.approx(1.3)
    assert figures["vce_peak_us"] == pytest.approx(0.6)
    assert [peak[1] for peak in peaks] == pytest.approx([0.8, 1.3])


def test_peak_at_the_operating_point_counts(tmp_path):
    # The first sample is the power-down operating point, which no other bench reads.
    names = [path for path, _, _ in DEVICES]
    table = write_table(tmp_path / "a.txt", {name: (0.8, 0.5e-6) for name in names}, start=1.5)
    figures, _ = measure.peak_vce([read_wrdata(table)], names)
    assert figures["vce_peak_v"] == pytest.approx(1.5)
    assert figures["vce_peak_us"] == 0


def test_table_without_a_device_fails(tmp_path):
    names = [path for path, _, _ in DEVICES]
    table = write_table(tmp_path / "a.txt", {name: (0.8, 0.2e-6) for name in names[:2]})
    with pytest.raises(DataError, match="1 devices without a vector"):
        measure.peak_vce([read_wrdata(table)], names)


def test_vce_command(tmp_path, capsys):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    names = [path for path, _, _ in DEVICES]
    table = write_table(tmp_path / "a.txt", {name: (0.9, 0.5e-6) for name in names})
    arguments = ["vce", str(table), "--listing", str(listing), "--list"]
    assert measure.main(arguments + [str(write_list(tmp_path / "vce.spice"))]) == 0
    assert "vce_peak_v = 0.9" in capsys.readouterr().out

    # a device that ran but is not on the list
    assert measure.main(arguments + [str(write_list(tmp_path / "short.spice", DEVICES[:2]))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "xa.xdut.xc2.xq3: ran but has no Vce vector" in captured.err


# a drawn block, as `listing e` prints its flat devices
DRAWN = """\
  1490 : q.xa.xdut.xcore.xc1.x100.qnpn13g2 xa.xdut.xcore.xc1.fv2 xa.xdut.xcore.xc1.av2 vga xa.xdut.xcore.xc1.x100.s1 xa.xdut.xcore.xc1.x100.t xa.xdut.xcore.xc1.x100:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1490 : q.xa.xdut.xcore.xc1.x101.qnpn13g2 xa.xdut.xcore.xc1.fv2 xa.xdut.xcore.xc1.av2 vga xa.xdut.xcore.xc1.x101.s1 xa.xdut.xcore.xc1.x101.t xa.xdut.xcore.xc1.x101:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1490 : q.xa.xdut.xcore.xc1.xqv2_xq1.qnpn13g2 xa.xdut.xcore.xc1.av2 xa.xdut.xcore.xc1.av2 xa.xdut.xcore.v1 xa.xdut.xcore.xc1.xqv2_xq1.s1 xa.xdut.xcore.xc1.xqv2_xq1.t xa.xdut.xcore.xc1.xqv2_xq1:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
"""

DRAWN_DEVICES = [("xa.xdut.xcore.xc1.xqv2.xq1", "xa.xdut.xcore.xc1.av2", "xa.xdut.xcore.v1"),
                 ("xa.xdut.xcore.xc1.xqv2.xq3a", "xa.xdut.xcore.xc1.fv2", "vga"),
                 ("xa.xdut.xcore.xc1.xqv2.xq3b", "xa.xdut.xcore.xc1.fv2", "vga")]


def test_listing_of_a_drawn_block(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(DRAWN)
    assert netlist.read_listing(listing) == {
        "xa.xdut.xcore.xc1.x100": ("xa.xdut.xcore.xc1.fv2", "vga"),
        "xa.xdut.xcore.xc1.x101": ("xa.xdut.xcore.xc1.fv2", "vga"),
        "xa.xdut.xcore.xc1.xqv2_xq1": ("xa.xdut.xcore.xc1.av2", "xa.xdut.xcore.v1"),
    }


def test_drawn_block_matches_its_schematic_list(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(DRAWN)
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice", DRAWN_DEVICES))
    assert netlist.compare(netlist.read_listing(listing), expected) == []


def test_renamed_devices_match_one_for_one(tmp_path):
    # A third drawn device on fv2 and vga finds no listed device left over.
    extra = DRAWN.splitlines()[0].replace("x100", "x102") + "\n"
    listing = tmp_path / "listing.txt"
    listing.write_text(DRAWN + extra)
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice", DRAWN_DEVICES))
    assert netlist.compare(netlist.read_listing(listing), expected) == [
        "xa.xdut.xcore.xc1.x102: ran but has no Vce vector"]


def test_drawn_device_short_of_its_list_is_reported(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text("".join(DRAWN.splitlines(keepends=True)[1:]))
    expected = netlist.read_control_lines(write_list(tmp_path / "vce.spice", DRAWN_DEVICES))
    problems = netlist.compare(netlist.read_listing(listing), expected)
    assert len(problems) == 1 and "in the Vce list but not in the netlist that ran" in problems[0]


def test_vce_command_prints_both_records_and_the_peak(tmp_path, capsys):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    names = [path for path, _, _ in DEVICES]
    first = write_table(tmp_path / "a.txt", {name: (0.9, 0.5e-6) for name in names})
    second = write_table(tmp_path / "b.txt", {names[0]: (0.9, 0.5e-6), names[1]: (0.9, 0.5e-6),
                                               names[2]: (1.25, 0.8e-6)})
    assert measure.main(["vce", str(first), str(second), "--listing", str(listing),
                         "--list", str(write_list(tmp_path / "vce.spice"))]) == 0
    captured = capsys.readouterr()
    assert "vce_peak_v = 1.25" in captured.out
    assert "vce_peak_us = 0.8" in captured.out
    assert captured.err.count("vce peak") == 2 and "xa.xdut.xc2.xq3" in captured.err
