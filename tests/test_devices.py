# ----------------------------------------------------------------------
# test_devices.py: output stage, device levels and short-circuit term
# ----------------------------------------------------------------------
import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_separate_deck

from chelta import devices, jobs, spice
from chelta.devices import DeviceError
from chelta.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "devices"
EXTRACTED = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
INV = "sky130_fd_sc_hd__inv_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

VDD = 1.8

# Limits of the second simulation and of the zero-load comparison
LEVEL_TOLERANCE = 10e-3     # V
BETA_SHARE      = 0.15
THROUGH_FACTOR  = 3.0
RAMP            = 1e-9      # s, full input ramp of the comparison


def plain(cell):
    return Kit("sky130hd").plain_netlist(cell)


# ----------------------------------------------------------------------
# Output stage by connectivity
# ----------------------------------------------------------------------
def test_stage_of_extracted_dfxtp_1():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make {EXTRACTED.relative_to(ROOT)}"
    stage = devices.output_stage(EXTRACTED.read_text(), DFXTP, "Q")
    assert stage["gate"] == "a_1059_315"
    assert stage["nmos"]["model"] == NFET and stage["pmos"]["model"] == PFET
    assert stage["nmos"]["w"] == pytest.approx(0.65) and stage["nmos"]["l"] == pytest.approx(0.15)
    assert stage["pmos"]["w"] == pytest.approx(1.0) and stage["pmos"]["l"] == pytest.approx(0.15)
    assert stage["nmos"]["devices"] == ["X0"] and stage["pmos"]["devices"] == ["X4"]


def test_stage_of_plain_dfxtp_1():
    stage = devices.output_stage(plain(DFXTP), DFXTP, "Q")
    assert stage["gate"] == "a_1059_315#"
    assert stage["nmos"]["model"] == NFET and stage["pmos"]["model"] == PFET
    assert stage["nmos"]["w"] == pytest.approx(0.65) and stage["nmos"]["l"] == pytest.approx(0.15)
    assert stage["pmos"]["w"] == pytest.approx(1.0) and stage["pmos"]["l"] == pytest.approx(0.15)
    assert stage["nmos"]["devices"] == ["X23"] and stage["pmos"]["devices"] == ["X11"]


def test_fingers_are_summed():
    stage = devices.output_stage(plain("dfrtp_4"), "sky130_fd_sc_hd__dfrtp_4", "Q")
    assert stage["nmos"]["w"] == pytest.approx(4 * 0.65)
    assert stage["pmos"]["w"] == pytest.approx(4 * 1.0)
    assert len(stage["nmos"]["fingers"]) == 4 and len(stage["pmos"]["fingers"]) == 4


def test_continuation_and_multiplier():
    netlist = (".subckt cell A Y VGND VPWR\n"
               "XN Y A VGND VGND sky130_fd_pr__nfet_01v8\n+ w=0.65 l=0.15 m=2\n"
               "XP VPWR A Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n")
    stage = devices.output_stage(netlist, "cell", "Y")
    assert stage["nmos"]["w"] == pytest.approx(1.3) and stage["nmos"]["fingers"] == [0.65, 0.65]
    assert stage["pmos"]["w"] == pytest.approx(1.0) and stage["pmos"]["l"] == pytest.approx(0.15)


def garble(text, old, new):
    assert old in text, f"{old!r} is not in the netlist"
    return text.replace(old, new)


def test_no_nmos_driver_fails():
    text = garble(plain(DFXTP), "X23 VGND a_1059_315# Q VNB", "X23 VGND a_1059_315# Qx VNB")
    with pytest.raises(DeviceError, match="no nfet"):
        devices.output_stage(text, DFXTP, "Q")


def test_no_pmos_driver_fails():
    text = garble(plain(DFXTP), "X11 VPWR a_1059_315# Q VPB", "X11 VGND a_1059_315# Qx VPB")
    with pytest.raises(DeviceError, match="no pfet"):
        devices.output_stage(text, DFXTP, "Q")


def test_two_gate_nets_fail():
    text = garble(plain(DFXTP), "X11 VPWR a_1059_315# Q", "X11 VPWR a_891_413# Q")
    with pytest.raises(DeviceError, match="2 gate nets"):
        devices.output_stage(text, DFXTP, "Q")


def test_two_gate_nets_on_one_side_fail():
    text = plain("dfrtp_4")
    text = garble(text, "X8 Q a_1283_21# VGND", "X8 Q RESET_B VGND")
    with pytest.raises(DeviceError, match="2 gate nets"):
        devices.output_stage(text, "sky130_fd_sc_hd__dfrtp_4", "Q")


def test_wrong_model_fails():
    text = garble(plain(DFXTP), f"X23 VGND a_1059_315# Q VNB {NFET}",
                  f"X23 VGND a_1059_315# Q VNB {PFET}")
    with pytest.raises(DeviceError, match="not an nfet"):
        devices.output_stage(text, DFXTP, "Q")


def test_fingers_of_unequal_length_fail():
    text = plain("dfrtp_4")
    text = garble(text, "X8 Q a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                  "X8 Q a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=180000u")
    with pytest.raises(DeviceError, match="differ in model or length"):
        devices.output_stage(text, "sky130_fd_sc_hd__dfrtp_4", "Q")


def test_missing_cell_or_output_fails():
    with pytest.raises(DeviceError, match="no .subckt"):
        devices.output_stage(plain(DFXTP), "sky130_fd_sc_hd__dfxtp_2", "Q")
    with pytest.raises(DeviceError, match="not a port"):
        devices.output_stage(plain(DFXTP), DFXTP, "QN")
    with pytest.raises(DeviceError, match="no .ends"):
        devices.output_stage(plain(DFXTP).replace(".ends", ""), DFXTP, "Q")


@pytest.mark.parametrize("width, good", [("0.0099", False), ("0.01", True),
                                         ("1000", True), ("1001", False)])
def test_size_range(width, good):
    text = garble(plain(DFXTP), "X23 VGND a_1059_315# Q VNB sky130_fd_pr__nfet_01v8 w=650000u",
                  f"X23 VGND a_1059_315# Q VNB sky130_fd_pr__nfet_01v8 w={width}")
    if good:
        assert devices.output_stage(text, DFXTP, "Q")["nmos"]["w"] == pytest.approx(float(width))
    else:
        with pytest.raises(DeviceError, match="lies outside"):
            devices.output_stage(text, DFXTP, "Q")


def test_garbled_size_fails():
    text = garble(plain(DFXTP), "X23 VGND a_1059_315# Q VNB sky130_fd_pr__nfet_01v8 w=650000u",
                  "X23 VGND a_1059_315# Q VNB sky130_fd_pr__nfet_01v8 w=wide")
    with pytest.raises(DeviceError, match="not a SPICE number"):
        devices.output_stage(text, DFXTP, "Q")


# ----------------------------------------------------------------------
# Short-circuit term
# ----------------------------------------------------------------------
def test_short_circuit_hand_calculation():
    # beta 1 mA/V^2, 1 ns, 0.6 V: beta/12 gives 18 fJ for a pair, 9 fJ an edge
    energy = devices.short_circuit_energy(1e-3, 1e-9, 0.6, 1.2)
    assert energy == pytest.approx(9.0e-15, rel=1e-12)
    assert 2 * energy == pytest.approx(1e-3 / 12 * 1e-9 * 0.6 ** 3, rel=1e-12)


def test_short_circuit_at_and_below_threshold():
    assert devices.short_circuit_energy(1e-3, 1e-9, 0.6, 0.6) == 0.0
    assert devices.short_circuit_energy(1e-3, 1e-9, 0.6, 0.599) == 0.0
    assert devices.short_circuit_energy(1e-3, 1e-9, 0.6, 0.601) == pytest.approx(
        1e-3 / 24 * 1e-9 * 1e-9, rel=1e-6)


@pytest.mark.parametrize("beta, tau", [(0.0, 1e-9), (-1e-3, 1e-9), (math.nan, 1e-9),
                                       (1e-3, 0.0), (1e-3, math.inf)])
def test_short_circuit_refuses_bad_inputs(beta, tau):
    with pytest.raises(DeviceError):
        devices.short_circuit_energy(beta, tau, 0.6, 1.2)
    with pytest.raises(DeviceError):
        devices.short_circuit_energy(1e-3, 1e-9, math.nan, 1.2)


def test_stage_beta_makes_the_term_exact_for_unequal_devices():
    beta_n, beta_p, vtn, vtp, tau = 5e-4, 3e-4, 0.6, 1.0, 1e-9
    levels = {"beta_n": beta_n, "beta_p": beta_p}
    beta = devices.stage_beta(levels)
    assert beta == pytest.approx(devices.stage_beta({"beta_n": beta_p, "beta_p": beta_n}),
                                 rel=1e-12, abs=0)
    assert devices.stage_beta({"beta_n": 4e-4, "beta_p": 4e-4}) == pytest.approx(4e-4, rel=1e-12,
                                                                                   abs=0)

    # Through current of two square-law devices over one ramp, integrated apart
    level = np.linspace(vtn, vtp, 200001)
    current = np.minimum(beta_n / 2 * (level - vtn) ** 2, beta_p / 2 * (vtp - level) ** 2)
    integral = tau * float(np.trapezoid(current, level))
    term = devices.short_circuit_energy(beta, tau, vtn, vtp)
    assert term == pytest.approx(integral, rel=0.02, abs=0)
    assert 2 * term != pytest.approx(integral, rel=0.02, abs=0)


# ----------------------------------------------------------------------
# Levels from a synthetic sweep
# ----------------------------------------------------------------------
SYNTHETIC = {"cell": "cell", "output": "Y", "gate": "A",
             "nmos": {"model": NFET, "w": 0.65, "l": 0.15, "fingers": [0.65]},
             "pmos": {"model": PFET, "w": 1.0, "l": 0.15, "fingers": [1.0]}}


def square_law(level, threshold, beta, target):
    """Exponential below the threshold, target plus the square law above it."""
    drive = level - threshold
    return np.where(drive < 0, target * np.exp(np.minimum(drive, 0) / 0.04),
                    target + beta / 2 * np.maximum(drive, 0) ** 2)


def synthetic(vtn=0.6, vtp=1.0, beta_n=5e-4, beta_p=3e-4):
    level = np.linspace(0, VDD, 1801)
    target_n = devices.threshold_current(SYNTHETIC["nmos"])
    target_p = devices.threshold_current(SYNTHETIC["pmos"])
    current_n = square_law(level, vtn, beta_n, target_n)
    current_p = square_law(VDD - level, VDD - vtp, beta_p, target_p)
    return level, current_n, current_p


def fitted(beta, target, top=0.3):
    """Least-squares beta of beta/2 x^2 against target + beta/2 x^2 on 0.1 V to top."""
    x = np.arange(0.1, top + 1e-9, 1e-3)
    return beta + 2 * target * np.sum(x ** 2) / np.sum(x ** 4)


def test_synthetic_levels_and_beta():
    result = devices.levels_from_sweep(*synthetic(), VDD, SYNTHETIC)
    assert result["vtn"] == pytest.approx(0.6, abs=1e-4)
    assert result["vtp"] == pytest.approx(1.0, abs=1e-4)
    target_n = devices.threshold_current(SYNTHETIC["nmos"])
    target_p = devices.threshold_current(SYNTHETIC["pmos"])
    assert result["beta_n"] == pytest.approx(fitted(5e-4, target_n), rel=0.01, abs=0)
    assert result["beta_p"] == pytest.approx(fitted(3e-4, target_p), rel=0.01, abs=0)
    assert result["fit_range_n"] == pytest.approx([0.1, 0.3], abs=1e-4)
    assert result["fit_range_p"] == pytest.approx([0.1, 0.3], abs=1e-4)
    # The synthetic curve carries the threshold current on top of the square law
    x = np.arange(0.1, 0.3 + 1e-9, 1e-3)
    y = target_n + 5e-4 / 2 * x ** 2
    expected = np.sqrt(np.mean((y - result["beta_n"] / 2 * x ** 2) ** 2)) / y.max()
    assert result["residual_n"] == pytest.approx(expected, rel=0.05, abs=0)


def test_synthetic_unequal_betas_in_both_orders():
    one = devices.levels_from_sweep(*synthetic(beta_n=5e-4, beta_p=3e-4), VDD, SYNTHETIC)
    two = devices.levels_from_sweep(*synthetic(beta_n=3e-4, beta_p=5e-4), VDD, SYNTHETIC)
    assert devices.stage_beta(one) == pytest.approx(devices.stage_beta(two), rel=0.01, abs=0)
    assert one["beta_n"] > one["beta_p"] and two["beta_p"] > two["beta_n"]
    target_n = devices.threshold_current(SYNTHETIC["nmos"])
    target_p = devices.threshold_current(SYNTHETIC["pmos"])
    assert one["beta_n"] == pytest.approx(fitted(5e-4, target_n), rel=0.01, abs=0)
    assert two["beta_p"] == pytest.approx(fitted(5e-4, target_p), rel=0.01, abs=0)


def test_nmos_that_never_conducts_fails():
    level, current_n, current_p = synthetic()
    with pytest.raises(DeviceError, match="nMOS current never rises"):
        devices.levels_from_sweep(level, current_n * 1e-4, current_p, VDD, SYNTHETIC)


def test_pmos_that_never_stops_fails():
    level, current_n, current_p = synthetic()
    target = devices.threshold_current(SYNTHETIC["pmos"])
    with pytest.raises(DeviceError, match="pMOS current never falls"):
        devices.levels_from_sweep(level, current_n, current_p + target, VDD, SYNTHETIC)


def test_devices_on_at_the_start_or_off_fail():
    level, current_n, current_p = synthetic()
    with pytest.raises(DeviceError, match="nMOS already draws"):
        devices.levels_from_sweep(level, current_n + 1e-6, current_p, VDD, SYNTHETIC)
    with pytest.raises(DeviceError, match="pMOS draws only"):
        devices.levels_from_sweep(level, current_n, current_p * 1e-4, VDD, SYNTHETIC)


def test_swapped_levels_fail():
    with pytest.raises(DeviceError, match="swapped"):
        devices.levels_from_sweep(*synthetic(vtn=1.0, vtp=0.6), VDD, SYNTHETIC)
    with pytest.raises(DeviceError, match="swapped"):
        devices.levels_from_sweep(*synthetic(vtn=0.8, vtp=0.8), VDD, SYNTHETIC)
    # Just inside the swap limit the levels pass, and the 5 mV fit range is refused
    with pytest.raises(DeviceError, match="too few"):
        devices.levels_from_sweep(*synthetic(vtn=0.79, vtp=0.8), VDD, SYNTHETIC)


def test_too_short_fit_range_fails():
    with pytest.raises(DeviceError, match="too few"):
        devices.levels_from_sweep(*synthetic(vtn=1.75, vtp=1.78), VDD, SYNTHETIC)


@pytest.mark.parametrize("vtn, good", [(1.6805, True), (1.6815, False)])
def test_fit_points_limit(vtn, good):
    sweep = synthetic(vtn=vtn, vtp=1.75)
    if good:
        assert devices.levels_from_sweep(*sweep, VDD, SYNTHETIC)["beta_n"] > 0
    else:
        with pytest.raises(DeviceError, match="19 sweep points"):
            devices.levels_from_sweep(*sweep, VDD, SYNTHETIC)


def test_negative_beta_fails():
    level, current_n, current_p = synthetic()
    current_n = np.where(level > 0.65, -1e-3, current_n)
    with pytest.raises(DeviceError, match="not a positive number"):
        devices.levels_from_sweep(level, current_n, current_p, VDD, SYNTHETIC)


def test_garbled_sweep_fails():
    level, current_n, current_p = synthetic()
    with pytest.raises(DeviceError, match="differ in length"):
        devices.levels_from_sweep(level, current_n[:-1], current_p, VDD, SYNTHETIC)
    with pytest.raises(DeviceError, match="NaN"):
        devices.levels_from_sweep(level, np.where(level > 1, np.nan, current_n), current_p,
                                  VDD, SYNTHETIC)
    with pytest.raises(DeviceError, match="not 0 to"):
        devices.levels_from_sweep(level[:-100], current_n[:-100], current_p[:-100], VDD,
                                  SYNTHETIC)


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="was not written"):
        devices.read_sweep(tmp_path / "levels.dat")
    (tmp_path / "levels.dat").write_text(" time i(vdn) i(vdp)\n0 1 2\n1 1 2\n")
    with pytest.raises(DeviceError, match="garbled"):
        devices.read_sweep(tmp_path / "levels.dat")


# ----------------------------------------------------------------------
# Device deck against a second deck
# ----------------------------------------------------------------------
def levels_run(run_dir, kit_header, netlist_text, cell, output, swap=False):
    kit = Kit("sky130hd")
    run_dir.mkdir(parents=True)
    netlist = run_dir.parent / f"{run_dir.name}.spice"
    netlist.write_text(netlist_text)
    spice.stage(run_dir, netlist)
    context = jobs.Context(kit, "tt", kit_header, run_dir / "cell.spice", run_dir)
    stage = devices.output_stage(netlist_text, cell, output)
    if swap:
        stage = dict(stage, nmos=copy.deepcopy(stage["pmos"]), pmos=copy.deepcopy(stage["nmos"]))
    return devices.device_levels(context, stage)


@pytest.fixture(scope="module")
def dfxtp_levels(tmp_path_factory, kit_header):
    run_dir = tmp_path_factory.mktemp("devices") / "dfxtp_1"
    return levels_run(run_dir, kit_header, plain(DFXTP), DFXTP, "Q")


MEASURES = ["n_threshold", "p_threshold", "n_on_current", "p_on_current"]


def run_check(run_dir, text):
    values = measure_deck(run_dir, text)
    if None in (values["n_threshold"], values["p_threshold"]):
        return dict(values, vtn=None, vtp=None, beta_n=None, beta_p=None)
    return second_pass(run_dir, text, values)


def measure_deck(run_dir, text):
    log = run_separate_deck(run_dir, text.replace('"MODELS"', f'"{Kit("sky130hd").models()}"'))

    # A failed measure is kept as None, so that the comparison counts it as a miss
    values = {}
    for name in MEASURES:
        lines = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M | re.I)
        values[name] = float(lines[-1]) if lines else None
    return values


def second_pass(run_dir, text, values):
    # Square law at the top of the fit range, read in a second pass of the deck
    vtn = values["n_threshold"]
    vtp = VDD - values["p_threshold"]
    drive = devices.fit_top(vtn, vtp)
    second = (text.replace("at=1.8\n.meas dc p_on_current find i(Vmp) at=1.8",
                           f"at={vtn + drive:.6f}\n.meas dc p_on_current find i(Vmp) "
                           f"at={values['p_threshold'] + drive:.6f}"))
    if second == text:
        return dict(values, vtn=vtn, vtp=vtp, beta_n=None, beta_p=None)
    values = measure_deck(run_dir / "top", second)
    if None in (values["n_on_current"], values["p_on_current"]):
        return dict(values, vtn=vtn, vtp=vtp, beta_n=None, beta_p=None)
    beta_n = 2 * values["n_on_current"] / drive ** 2
    beta_p = 2 * values["p_on_current"] / drive ** 2
    return dict(values, vtn=vtn, vtp=vtp, beta_n=beta_n, beta_p=beta_p)


def misses(levels, check):
    out = []
    for name in ("vtn", "vtp"):
        if check[name] is None or abs(levels[name] - check[name]) > LEVEL_TOLERANCE:
            out.append(name)
    for name in ("beta_n", "beta_p"):
        if check[name] is None or abs(levels[name] - check[name]) > BETA_SHARE * check[name]:
            out.append(name)
    return out


CHECK = {"vtn": 0.6, "vtp": 1.0, "beta_n": 4e-4, "beta_p": 2.5e-4}


@pytest.mark.parametrize("name, inside, outside", [
    ("vtn", 0.6099, 0.6101), ("vtp", 0.9901, 0.9899),
    ("beta_n", 4.59e-4, 4.61e-4), ("beta_p", 2.13e-4, 2.12e-4)])
def test_comparison_limits(name, inside, outside):
    assert misses(dict(CHECK, **{name: inside}), CHECK) == []
    assert misses(dict(CHECK, **{name: outside}), CHECK) == [name]


@pytest.fixture(scope="module")
def dfxtp_check(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("devices") / "check"
    return run_check(run_dir, (CASES / "levels_check.sp").read_text())


@pytest.mark.ngspice
def test_dfxtp_1_levels_against_second_deck(dfxtp_levels, dfxtp_check):
    print("\ndfxtp_1 Q    chelta       check")
    for name, scale, unit in (("vtn", 1, "V"), ("vtp", 1, "V"),
                              ("beta_n", 1e3, "mA/V^2"), ("beta_p", 1e3, "mA/V^2")):
        print(f"{name:8s} {dfxtp_levels[name] * scale:9.4f}  {dfxtp_check[name] * scale:9.4f}"
              f"  {unit}")
    print(f"fit residual n {dfxtp_levels['residual_n']:.4f}, p {dfxtp_levels['residual_p']:.4f}")
    assert misses(dfxtp_levels, dfxtp_check) == []


@pytest.mark.ngspice
def test_factor_of_two_fails_the_comparison(dfxtp_levels, dfxtp_check):
    for name in ("beta_n", "beta_p"):
        assert name in misses(dict(dfxtp_levels, **{name: 2 * dfxtp_levels[name]}), dfxtp_check)
        assert name in misses(dict(dfxtp_levels, **{name: dfxtp_levels[name] / 2}), dfxtp_check)
    swapped = dict(dfxtp_levels, vtn=dfxtp_levels["vtp"], vtp=dfxtp_levels["vtn"])
    assert {"vtn", "vtp"} <= set(misses(swapped, dfxtp_check))


@pytest.mark.ngspice
def test_swapped_models_in_second_deck_fail(tmp_path, dfxtp_levels):
    text = (CASES / "levels_check.sp").read_text()
    text = garble(text, f"{NFET}     w=0.65", "NMOS_SLOT w=0.65")
    text = garble(text, f"{PFET} w=1.0", f"{NFET} w=1.0")
    text = garble(text, "NMOS_SLOT w=0.65", f"{PFET} w=0.65")
    check = run_check(tmp_path / "swapped", text)
    assert {"vtn", "vtp"} <= set(misses(dfxtp_levels, check))


@pytest.mark.ngspice
def test_swapped_stage_is_refused(tmp_path, kit_header):
    with pytest.raises(DeviceError, match="never|already|only|swapped"):
        levels_run(tmp_path / "swapped", kit_header, plain(DFXTP), DFXTP, "Q", swap=True)


@pytest.mark.ngspice
def test_four_fingers_give_four_times_beta(tmp_path, kit_header, dfxtp_levels):
    levels = levels_run(tmp_path / "dfrtp_4", kit_header, plain("dfrtp_4"),
                        "sky130_fd_sc_hd__dfrtp_4", "Q")
    assert levels["vtn"] == pytest.approx(dfxtp_levels["vtn"], abs=1e-3)
    assert levels["vtp"] == pytest.approx(dfxtp_levels["vtp"], abs=1e-3)
    assert levels["beta_n"] == pytest.approx(4 * dfxtp_levels["beta_n"], rel=0.01)
    assert levels["beta_p"] == pytest.approx(4 * dfxtp_levels["beta_p"], rel=0.01)


def test_unstaged_run_folder_is_refused(tmp_path, kit_header):
    kit = Kit("sky130hd")
    context = jobs.Context(kit, "tt", kit_header, tmp_path / "cell.spice", tmp_path)
    with pytest.raises(DeviceError, match="spiceinit"):
        devices.device_levels(context, devices.output_stage(plain(DFXTP), DFXTP, "Q"))


# ----------------------------------------------------------------------
# Zero-load comparison on inv_1
# ----------------------------------------------------------------------
def through_energy(run_dir, ramp):
    """Vdd times the DC through current over a linear input ramp of length ramp."""
    run_dir.mkdir(parents=True)
    kit = Kit("sky130hd")
    (run_dir / "inv_1.spice").write_text(plain(INV))
    text = (CASES / "inverter_through_current.sp").read_text()
    text = text.replace('"MODELS"', f'"{kit.models()}"').replace('"NETLIST"', '"inv_1.spice"')
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(spice.SPICEINIT)
    spice.run(run_dir)
    data = devices.read_sweep(run_dir / "through.dat")
    level, current = data["v-sweep"], -data["i(Vpwr)"]
    assert level[0] == 0 and level[-1] == pytest.approx(VDD)

    # The input moves Vdd/ramp volts per second, so Vdd dt = ramp dV
    return ramp * float(np.trapezoid(current, level))


@pytest.mark.ngspice
def test_inv_1_term_against_through_current(tmp_path, kit_header, record_property):
    levels = levels_run(tmp_path / "inv_1", kit_header, plain(INV), INV, "Y")
    term = devices.short_circuit_energy(devices.stage_beta(levels), RAMP,
                                        levels["vtn"], levels["vtp"])
    through = through_energy(tmp_path / "through", RAMP)
    ratio = term / through
    print(f"\ninv_1 Y: vtn {levels['vtn']:.4f} V, vtp {levels['vtp']:.4f} V, "
          f"beta_n {levels['beta_n'] * 1e3:.4f} mA/V^2, beta_p {levels['beta_p'] * 1e3:.4f} mA/V^2")
    print(f"inv_1 Y at a {RAMP * 1e9:g} ns ramp: E_sc0 {term * 1e15:.3f} fJ per edge, "
          f"DC through current {through * 1e15:.3f} fJ per edge, ratio {ratio:.3f}")
    record_property("inv_1_short_circuit_fJ", term * 1e15)
    record_property("inv_1_through_current_fJ", through * 1e15)
    record_property("inv_1_ratio", ratio)
    assert math.isfinite(term) and term > 0
    assert math.isfinite(through) and through > 0
    assert 1 / THROUGH_FACTOR <= ratio <= THROUGH_FACTOR
