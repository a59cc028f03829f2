# ============================================================================
# test_bench_iq_state.py      Settled start of the iq bench
# ============================================================================

import pytest

from quelldrift.bench import iq_state
from quelldrift.bench.iq_state import StateError

COILS = """.subckt qd_coils ip in vg vss
lpa  ip   pa1  1n
rpa  pa1  ct   0.4
lpb  ct   in   1n
cct  ctr  vss  20f
.ends qd_coils
"""


def raw(names, points):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, point in enumerate(points):
        lines.append(f" {k}\t{point[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in point[1:]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def test_last_point_is_read(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(raw(["time", "v(ip)", "i(l.xcoils.lpa)"], [(0.0, 0.1, 1e-3), (1e-12, 0.2, -2e-3)]))
    point = iq_state.read_last_point(path)
    assert point == {"time": pytest.approx(1e-12), "v(ip)": pytest.approx(0.2), "i(l.xcoils.lpa)": pytest.approx(-2e-3)}


def test_missing_and_cut_raw_fail(tmp_path):
    with pytest.raises(StateError, match="missing"):
        iq_state.read_last_point(tmp_path / "none.raw")
    path = tmp_path / "cut.raw"
    path.write_text(raw(["time", "v(ip)"], [(0.0, 0.1), (1e-12, 0.2)]).rsplit("\n", 2)[0] + "\n")
    with pytest.raises(StateError, match="fields"):
        iq_state.read_last_point(path)
    path.write_text("garbage\n")
    with pytest.raises(StateError, match="not an ascii raw file"):
        iq_state.read_last_point(path)


def test_split_keeps_held_nodes_and_coil_currents():
    point = {"time": 1e-9, "v(ip)": 0.1, "v(vdd)": 1.2, "v(band3_drive)": 1.2,
             "v(xcoils.pa1)": 0.3, "v(xcoils.ctr)": 0.39, "v(xbuf0.gate_p)": 0.6,
             "v(n.xbuf0.xmrxan.nsg13_lv_nmos#gp)": 0.6, "i(l.xcoils.lpa)": 0.02, "i(vvdd)": -0.01}
    nodes, coils = iq_state.split_state(point)
    assert nodes == {"ip": 0.1, "xcoils.ctr": 0.39, "xbuf0.gate_p": 0.6}
    assert coils == {"lpa": 0.02}


def test_split_leaves_device_inner_nodes_to_the_operating_point():
    point = {"time": 0.0, "v(xcore.xbi0_a)": 0.1, "v(xcore.x0.1)": 0.2, "v(xcore.x7.dt)": 27.0,
             "v(xcore.xvaricap0.w0)": 0.5, "v(xcore.xbi0.a)": 0.3, "i(l.xcoils.lpia)": 1e-3}
    nodes, _ = iq_state.split_state(point)
    assert nodes == {"xcore.xbi0_a": 0.1, "xcore.xbi0.a": 0.3}


def test_split_without_coils_fails():
    with pytest.raises(StateError, match="coil currents"):
        iq_state.split_state({"time": 0.0, "v(ip)": 0.1})


# ----------------------------------------------------------------------------
# Include
# ----------------------------------------------------------------------------

def test_coil_terminals_map_ports_and_inner_nodes(tmp_path):
    path = tmp_path / "coils.sp"
    path.write_text(COILS)
    assert iq_state.coil_terminals(path) == {"lpa": ("ip", "xcoils.pa1"), "lpb": ("xcoils.ct", "in")}


def write_states(folder, corners):
    for k, corner in enumerate(corners):
        nodes = {"ip": 0.1 + k, "xcoils.ctr": 0.4 + k}
        coils = {"lpa": 0.01 * (k + 1), "lpb": -0.02 * (k + 1)}
        iq_state.write_corner(corner, 8e-9, nodes, coils, folder)


def test_include_picks_each_corner_and_drives_each_coil(tmp_path):
    (tmp_path / "coils.sp").write_text(COILS)
    write_states(tmp_path, ["tt", "slow", "fast"])
    include = tmp_path / "iq_state.sp"
    iq_state.write_include(tmp_path, include, tmp_path / "coils.sp")
    text = include.read_text()
    assert ".ic v(ip) = {qcoil == 10 ? 1.1 : qcoil == 12 ? 2.1 : 0.1}" in text
    # the source runs from the inductor's second node to its first, so that
    # the inductor carries the current from its first node to its second
    assert "istate_lpa xcoils.pa1 ip pwl(0 {qcoil == 10 ? 0.02 : qcoil == 12 ? 0.03 : 0.01}" in text
    assert "istate_lpb in xcoils.ct pwl(0 {qcoil == 10 ? -0.04 : qcoil == 12 ? -0.06 : -0.02}" in text


def test_include_needs_every_corner_and_every_coil(tmp_path):
    (tmp_path / "coils.sp").write_text(COILS)
    write_states(tmp_path, ["tt", "slow"])
    with pytest.raises(StateError, match="no state for fast"):
        iq_state.write_include(tmp_path, tmp_path / "iq_state.sp", tmp_path / "coils.sp")
    (tmp_path / "coils.sp").write_text(COILS.replace("lpb  ct   in   1n\n", ""))
    write_states(tmp_path, ["fast"])
    with pytest.raises(StateError, match="coils"):
        iq_state.write_include(tmp_path, tmp_path / "iq_state.sp", tmp_path / "coils.sp")


def test_garbled_state_line_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# state\nv ip\n")
    with pytest.raises(StateError, match="unreadable"):
        iq_state.read_corner(path)
