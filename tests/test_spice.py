# ----------------------------------------------------------------------
# test_spice.py: netlists, rendering, ngspice runs and wrdata
# ----------------------------------------------------------------------
import pytest

from chelta import spice
from chelta.spice import SpiceError

NETLIST = """* two-port test cell
.subckt probe_inv A Y VPWR VGND w=1
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_ports_and_instance():
    ports = spice.subckt_ports(NETLIST, "probe_inv")
    assert ports == ["A", "Y", "VPWR", "VGND"]
    nets = {"A": "a", "Y": "y", "VPWR": "vpwr", "VGND": "vgnd"}
    assert spice.instance("X1", "probe_inv", ports, nets) == "X1 a y vpwr vgnd probe_inv"
    with pytest.raises(SpiceError, match="no net given for port VGND"):
        spice.instance("X1", "probe_inv", ports, {k: v for k, v in nets.items() if k != "VGND"})
    with pytest.raises(SpiceError, match="no .subckt"):
        spice.subckt_ports(NETLIST, "nosuch")


def test_missing_netlist_and_template(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.stage(tmp_path / "run", tmp_path / "absent.spice")
    with pytest.raises(SpiceError, match="missing"):
        spice.render("absent.sp")
    with pytest.raises(SpiceError, match="no value for"):
        spice.render("leakage.sp", cell="x")


def test_wrdata_missing_garbled_and_short(tmp_path):
    with pytest.raises(SpiceError, match="not written"):
        spice.read_wrdata(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(q)\n0 0\n1e-9 oops\n")
    with pytest.raises(SpiceError, match="garbled"):
        spice.read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(q)\n0 0\n1e-9 1.8\n")
    assert list(spice.read_wrdata(short)["v(q)"]) == [0.0, 1.8]
    with pytest.raises(SpiceError, match="ends at"):
        spice.read_wrdata(short, stop=2e-9)


@pytest.mark.ngspice
def test_ngspice_error_stops_the_run(tmp_path):
    (tmp_path / "deck.sp").write_text(
        "* broken deck\nV1 a 0 1\nR1 a 0 1k\nXbad a nosuch_cell\n"
        ".control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(tmp_path)


@pytest.mark.ngspice
def test_clean_run_passes(tmp_path):
    (tmp_path / "deck.sp").write_text(
        "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n"
        ".control\nop\nprint v(b)\nquit\n.endc\n.end\n")
    assert "v(b) = 5.000000e-01" in spice.run(tmp_path)


def test_missing_simulator(tmp_path):
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(tmp_path, ngspice="nosuch-ngspice")


# ----------------------------------------------------------------------
# Batch control block
# ----------------------------------------------------------------------
RC_DECK = """* batch test
R1 a 0 1k
V1 a 0 PWL(0 0 1n 1)
.control
let w = vector(4) * 0
let w[2] = 1e-9
let w[3] = 2
alter {source}[pwl] = w
tran 10p 2n
meas tran top MAX v(a)
echo chelta top $&top
.endc
.end
"""


@pytest.mark.ngspice
def test_batch_alter_runs_and_a_failed_one_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(RC_DECK.format(source="@v1"))
    assert "chelta top 2" in spice.run(tmp_path)
    # ngspice goes on after an alter of no source, and exits 0
    (tmp_path / "deck.sp").write_text(RC_DECK.format(source="@vnone"))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(tmp_path)


def test_batch_run_without_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(tmp_path, ngspice="nongspice")
