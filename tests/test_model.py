# ---------------------------------------------------------------------------
# test_model.py  Attenuator model against known answers
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from eldstep import model
from eldstep.model import ChargeFit, OffSwitch, Parameters, SeriesFit, ShuntFit
from eldstep.sizing import SweepError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent

NO_CHARGE = ChargeFit(0.0, 0.0, 0.0)
NO_LEAKAGE = OffSwitch(0.47e-15, 0.47e-15, 0.1e-15, 0.0, ())

# the paper's switches: equal third-order conductance per width, no other term
PAPER = Parameters(SeriesFit(650.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -4.5e-3, 0.0),
                   ShuntFit(650.0, 0.0, -4.5e-3),
                   NO_CHARGE, NO_CHARGE, NO_CHARGE, NO_CHARGE, NO_LEAKAGE, {})


def pi_circuit(cell, parameters=PAPER):
    cells = model.read_subckts(CASES / "model_paper_pi.spice")
    return model.cell_circuit(cells, cell, parameters, "in", "out",
                              {"g1": True, "gs": True}, pad=0.0)


def by_element(circuit):
    for element in circuit.nonlinear:
        element.group = element.name
    return model.figures(circuit).parts_dbm


# ---------------------------------------------------------------------------
# Cancellation of the paper's -6 dB example (equation 6)
# ---------------------------------------------------------------------------

def test_paper_example_cancels_at_the_load():
    circuit = pi_circuit("paper_pi")
    alone = by_element(circuit)["xm1"]
    total = model.figures(circuit).iip3_dbm
    # equation 6 gives 88.45 um, so 88 um leaves 1.5 % of M1's own IM3
    assert total - alone > 15.0
    assert abs(model.figures(circuit).gain_db + 6.0) < 1e-3


def test_shunts_oppose_the_series_switch():
    parts = by_element(pi_circuit("paper_pi"))
    # Equation 5 weighs the output shunt A^2 against the input shunt, so at half
    # the width M2 gives twice the IM3 of M3. At the cancelling width the two
    # shunts together match M1 alone.
    shunts = 10 * math.log10(10 ** (-parts["xm2"] / 10) + 10 ** (-parts["xm3"] / 10))
    assert parts["xm3"] - parts["xm2"] == pytest.approx(20 * math.log10(2) / 2, abs=0.3)
    assert abs(-shunts - parts["xm1"]) < 1.0


@pytest.mark.parametrize("cell", ["paper_pi_half", "paper_pi_swapped"])
def test_wrong_widths_do_not_cancel(cell):
    circuit = pi_circuit(cell)
    alone = by_element(circuit)["xm1"]
    assert model.figures(circuit).iip3_dbm - alone < 3.0


# ---------------------------------------------------------------------------
# Loss and noise figure of resistive networks
# ---------------------------------------------------------------------------

def resistive(cell):
    cells = model.read_subckts(CASES / "model_paper_pi.spice")
    return model.figures(model.cell_circuit(cells, cell, PAPER, "in", "out", {}, pad=0.0))


def test_resistive_pi_is_exact():
    figures = resistive("resistor_pi")
    assert figures.gain_db == pytest.approx(-12.0, abs=1e-4)
    assert figures.noise_figure_db == pytest.approx(12.0, abs=1e-4)
    assert figures.return_loss_db > 80
    assert figures.iip3_dbm == math.inf


def test_noise_figure_of_a_series_resistor():
    # 50 ohm in series: S21 = 2/3 (3.52 dB) while F = 1 + R/50 = 2 (3.01 dB)
    figures = resistive("series_50")
    assert figures.gain_db == pytest.approx(20 * math.log10(2 / 3), abs=1e-9)
    assert figures.noise_figure_db == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_error_is_step_less_nominal():
    through = model.Figures(0.9, 0.0, 0.0, 30.0, {})
    branch = model.Figures(0.9 * 10 ** (-12.1 / 20), 0.0, 0.0, 30.0, {})
    assert model.step_db(through, branch) == pytest.approx(12.1)
    assert model.step_db(branch, through) == pytest.approx(-12.1)


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

def test_iip3_takes_the_worse_sideband():
    fundamental = {(1, 0): 0.1, (0, 1): 0.1}
    low = {(2, -1): 1e-6, (-1, 2): 1e-7}
    high = {(2, -1): 1e-7, (-1, 2): 1e-6}
    # 20 dB below the tone is Pin + 20 dB of IIP3 in amplitude terms
    assert model.iip3_dbm(fundamental, low) == pytest.approx(-15 + 50)
    assert model.iip3_dbm(fundamental, high) == pytest.approx(-15 + 50)


def test_worst_step_gap_in_both_orders():
    transistors = {6: 6.10, 12: 12.10, 18: 18.10, 24: 24.10}
    first = {6: 6.30, 12: 12.12, 18: 18.11, 24: 24.05}
    last = {6: 6.05, 12: 12.11, 18: 18.11, 24: 24.30}
    assert model.worst_step_gap(first, transistors) == pytest.approx(0.20)
    assert model.worst_step_gap(last, transistors) == pytest.approx(0.20)
    with pytest.raises(model.ModelError, match="different settings"):
        model.worst_step_gap({6: 6.0}, transistors)


# ---------------------------------------------------------------------------
# Fits of the block sweeps
# ---------------------------------------------------------------------------

def write_nested(path, outer, function):
    drain = np.arange(-0.2, 0.2 + 1e-9, 0.005)
    rows = [[vd, function(vd, level), vd, level] for level in outer for vd in drain]
    np.savetxt(path, rows)


def test_series_fit_recovers_polynomial(tmp_path):
    width = model.SWEEP_WIDTH_UM
    g1, gc1, gc2, gx1, gx2, gcx = 1 / 650, -3.7e-4, 1.1e-4, 1.8e-3, -1.1e-3, 2.5e-4
    g2, g3 = 5e-7, -4.4e-3

    def current(vd, vc, vx):
        g = g1 + gc1 * vc + gc2 * vc * vc + gx1 * vx + gx2 * vx * vx + gcx * vc * vx
        return width * (g * vd + g2 * vd * vd + g3 * vd ** 3)

    write_nested(tmp_path / "series.dat", np.arange(-0.3, 0.3 + 1e-9, 0.05),
                 lambda vd, vc: current(vd, vc, 0.0))
    gates = []
    for name, vc in (("mid", 0.0), ("low", -model.GATE_COMMON), ("high", model.GATE_COMMON)):
        gates.append(tmp_path / f"gate_{name}.dat")
        write_nested(gates[-1], np.arange(-0.1, 0.1 + 1e-9, 0.025),
                     lambda vd, vx, vc=vc: current(vd, vc, vx))
    fit = model.fit_series(tmp_path / "series.dat", gates, 1.7e-15)
    assert fit.ron_um == pytest.approx(650.0, rel=1e-6)
    for value, expected in ((fit.gc1_um, gc1), (fit.gc2_um, gc2), (fit.gx1_um, gx1),
                            (fit.gx2_um, gx2), (fit.gcx_um, gcx), (fit.g2_um, g2),
                            (fit.g3_um, g3)):
        assert value == pytest.approx(expected, rel=1e-5)
    # the low and high sweeps swapped turn the cross term over
    swapped = model.fit_series(tmp_path / "series.dat", [gates[0], gates[2], gates[1]], 1.7e-15)
    assert swapped.gcx_um == pytest.approx(-gcx, rel=1e-5)


def test_shunt_fit_recovers_polynomial(tmp_path):
    voltage = np.arange(-0.2, 0.2 + 1e-9, 0.001)
    current = 10 * (voltage / 650 - 1.1e-3 * voltage ** 2 - 4.7e-3 * voltage ** 3)
    np.savetxt(tmp_path / "shunt.dat", np.column_stack([voltage, current]))
    fit = model.fit_shunt(tmp_path / "shunt.dat")
    assert (fit.ron_um, fit.g2_um, fit.g3_um) == pytest.approx((650.0, -1.1e-3, -4.7e-3),
                                                                rel=1e-6)


def test_charge_fit_integrates_capacitance(tmp_path):
    # C = c0 + c1 v + c2 v^2 is the charge c0 v + c1 v^2 / 2 + c2 v^3 / 3
    voltage = np.arange(-0.3, 0.3 + 1e-9, 0.02)
    columns = [voltage]
    for c0, c1, c2 in ((6e-15, -3e-15, 6e-15), (7e-15, -1e-15, 0.4e-15),
                       (5e-15, -1e-15, 1e-15), (6e-15, -2.5e-15, 5e-15)):
        columns.append(c0 + c1 * voltage + c2 * voltage ** 2)
    columns.append(np.full_like(voltage, 17e-15))
    np.savetxt(tmp_path / "cv.dat", np.column_stack(columns))
    (junction, held, _, _), gate = model.fit_cv(tmp_path / "cv.dat")
    assert junction.c_um == pytest.approx(6e-16, rel=1e-9)
    assert junction.q2_um == pytest.approx(-1.5e-16, rel=1e-9)
    assert junction.q3_um == pytest.approx(2e-16, rel=1e-9)
    assert held.q3_um == pytest.approx(0.4e-15 / 3 / 10, rel=1e-9)
    assert gate == pytest.approx(1.7e-15)


def grid(*controls):
    axes = [np.arange(-half, half + 1e-9, step) for half, step in controls]
    return [axis.ravel() for axis in np.meshgrid(*axes, indexing="ij")]


def test_gate_charge_fit_recovers_polynomial(tmp_path):
    # q = 1.5e-16 vd^2 - 2.4e-16 vd^2 vx + 5e-17 vx^2 on top of 1.7e-15 vx, per um
    vd, vc, vx = grid(model.CHARGE_DRAIN, model.CHARGE_COMMON, model.CHARGE_GATE)
    d_vd = 2 * 1.5e-16 * vd - 2 * 2.4e-16 * vd * vx
    d_vc = np.zeros_like(vd)
    d_vx = 1.7e-15 - 2.4e-16 * vd ** 2 + 2 * 5e-17 * vx
    # ngspice reads the gate's current out of its source, so every column is negative
    np.savetxt(tmp_path / "gate_charge.dat",
               np.column_stack([vd, vc, vx, -10 * d_vd, -10 * d_vc, -10 * d_vx]))
    terms = dict((powers, value) for value, powers in
                 model.fit_gate_charge(tmp_path / "gate_charge.dat").terms)
    assert terms[(2, 0, 0)] == pytest.approx(1.5e-16, rel=1e-6)
    assert terms[(2, 0, 1)] == pytest.approx(-2.4e-16, rel=1e-6)
    assert terms[(0, 0, 2)] == pytest.approx(5e-17, rel=1e-6)
    assert abs(terms[(0, 2, 0)]) < 1e-22


def test_off_switch_fit_recovers_polynomial(tmp_path):
    vd, vc, vx = grid(model.OFF_DRAIN, model.OFF_COMMON, model.OFF_GATE)
    current = 10 * (1.5e-8 * vd + 3.2e-7 * vd * vx - 6e-8 * vd * vc + 3.7e-6 * vd * vx ** 2)
    np.savetxt(tmp_path / "off_conduction.dat",
               np.column_stack([vd, current, vd, vc, vd, vx]))
    np.savetxt(tmp_path / "off_gate.dat", [[4.7e-15, 4.6e-15, -10.3e-15]])
    off = model.fit_off_switch(tmp_path / "off_conduction.dat", tmp_path / "off_gate.dat")
    terms = dict((powers, value) for value, powers in off.terms)
    assert off.g1_um == pytest.approx(1.5e-8, rel=1e-6)
    assert terms[(1, 0, 1)] == pytest.approx(3.2e-7, rel=1e-6)
    assert terms[(1, 1, 0)] == pytest.approx(-6e-8, rel=1e-6)
    assert terms[(1, 0, 2)] == pytest.approx(3.7e-6, rel=1e-6)
    assert (off.gate_drain_um, off.gate_source_um, off.gate_body_um) == pytest.approx(
        (4.7e-16, 4.6e-16, 1.0e-16), rel=1e-9)
    # a gate with no load follows by its own capacitances, a loaded one less
    assert off.follow(100, 0.0) == pytest.approx(0.93 / 1.03, rel=1e-9)
    assert off.follow(50, 10.3e-15) < off.follow(100, 10.3e-15) < off.follow(100, 0.0)


def test_off_switch_sweep_short_of_range_fails(tmp_path):
    vd, vc, vx = grid(model.OFF_DRAIN, model.OFF_COMMON, (0.02, 0.01))
    np.savetxt(tmp_path / "off_conduction.dat", np.column_stack([vd, 1e-8 * vd, vd, vc, vd, vx]))
    np.savetxt(tmp_path / "off_gate.dat", [[4.7e-15, 4.6e-15, -10.3e-15]])
    with pytest.raises(SweepError, match="does not span"):
        model.fit_off_switch(tmp_path / "off_conduction.dat", tmp_path / "off_gate.dat")
    vd, vc, vx = grid(model.OFF_DRAIN, model.OFF_COMMON, model.OFF_GATE)
    np.savetxt(tmp_path / "off_conduction.dat", np.column_stack([vd, 1e-8 * vd, vd, vc, vd, vx]))
    (tmp_path / "off_gate.dat").unlink()
    with pytest.raises(SweepError, match="missing"):
        model.fit_off_switch(tmp_path / "off_conduction.dat", tmp_path / "off_gate.dat")


def test_off_switch_current_reaches_the_load():
    # Only a cubic channel current, 1 mA/V^3 per um. With 50 ohm on either
    # side of the 50-ohm series resistor the output tone is a third of the
    # EMF, and the IM3 current 3/4 g3 A^3 works into 50 || 100 ohm.
    g3 = 1e-3
    off = OffSwitch(0.47e-15, 0.47e-15, 0.1e-15, 0.0, ((g3, (3, 0, 0)),))
    parameters = Parameters(PAPER.series, PAPER.shunt, NO_CHARGE, NO_CHARGE, NO_CHARGE,
                            NO_CHARGE, off, {})
    cells = model.read_subckts(CASES / "model_paper_pi.spice")
    circuit = model.cell_circuit(cells, "off_shunt", parameters, "in", "out", {"g": False},
                                 pad=0.0)
    tone = model.TONE_EMF / 3
    im3 = 0.75 * g3 * 10 * tone ** 3 * (50 * 100 / 150)
    expected = model.PIN_DBM + 10 * math.log10(tone / im3)
    assert model.figures(circuit).iip3_dbm == pytest.approx(expected, abs=0.01)


def test_iip3_at_other_tones_sees_the_pads():
    # The cubic off switch of the test above, now behind 1 pF pads at both
    # ports. The nodal matrix [[a, -b], [-b, a]] with a = 2/50 + jwC and
    # b = 1/50 gives the tone through b / (a^2 - b^2) and the IM3 current
    # into a / (a^2 - b^2), each at its own frequency.
    g3, pad = 1e-3, 1e-12
    off = OffSwitch(0.47e-15, 0.47e-15, 0.1e-15, 0.0, ((g3, (3, 0, 0)),))
    parameters = Parameters(PAPER.series, PAPER.shunt, NO_CHARGE, NO_CHARGE, NO_CHARGE,
                            NO_CHARGE, off, {})
    cells = model.read_subckts(CASES / "model_paper_pi.spice")
    circuit = model.cell_circuit(cells, "off_shunt", parameters, "in", "out", {"g": False},
                                 pad=pad)

    def impedances(frequency):
        a, b = 2 / 50 + 2j * math.pi * frequency * pad, 1 / 50
        return b / (a * a - b * b), a / (a * a - b * b)

    def expected(f1, f2):
        tones = [abs(model.TONE_EMF / 50 * impedances(f)[0]) for f in (f1, f2)]
        values = []
        for tone, other, product in ((tones[0], tones[1], 2 * f1 - f2),
                                     (tones[1], tones[0], 2 * f2 - f1)):
            im3 = 0.75 * g3 * 10 * tone ** 2 * other * abs(impedances(product)[1])
            values.append(model.PIN_DBM + 10 * math.log10(tone / im3))
        return min(values)

    figures = model.figures(circuit, 2.0e9, 2.03e9)
    assert figures.iip3_dbm == pytest.approx(expected(2.0e9, 2.03e9), abs=0.01)
    assert abs(figures.s21) == pytest.approx(abs(2 / 50 * impedances(2.0e9)[0]), rel=1e-9)
    assert model.figures(circuit).iip3_dbm == pytest.approx(expected(1.0e9, 1.03e9), abs=0.01)
    assert expected(2.0e9, 2.03e9) - expected(1.0e9, 1.03e9) > 1.0


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        model.fit_cv(tmp_path / "cv.dat")
    with pytest.raises(SweepError, match="missing"):
        model.load_parameters(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="garbled"):
        model.fit_cv(CASES / "model_cv_garbled.dat")
    (tmp_path / "strip_ohms.dat").write_text("rppd 4.84 1.68 68.2\nrppd 0.505 ohms\n")
    with pytest.raises(SweepError, match="garbled strip line"):
        model.read_strips(tmp_path / "strip_ohms.dat", 1e9)


def test_series_sweep_without_common_mode_fails(tmp_path):
    write_nested(tmp_path / "series.dat", [0.0], lambda vd, vc: vd / 65)
    with pytest.raises(SweepError, match="outer sweep"):
        model.fit_series(tmp_path / "series.dat", [tmp_path / "series.dat"] * 3, 1.7e-15)


# ---------------------------------------------------------------------------
# Sizes read from the cells
# ---------------------------------------------------------------------------

def kit_strips(cells):
    elements, _ = model.macro_elements(cells)
    strips = {}
    for kind, width, length in model.strip_geometries(elements):
        sheet, ends = (260.0, 70.0) if kind == "rppd" else (1360.0, 160.0)
        strips[(kind, width, length)] = (sheet * length / (width + 0.006) + ends / width, 0.0)
    return strips


def macro_cells(core_text=None):
    paths = model.default_netlists(ROOT / "cells/att_core.spice")
    cells = model.read_subckts(*paths)
    if core_text is not None:
        cells.update(model.read_subckts(core_text))
    return cells


def test_macro_reads_the_cells():
    cells = macro_cells()
    parameters = Parameters(PAPER.series, PAPER.shunt, NO_CHARGE, NO_CHARGE, NO_CHARGE,
                            NO_CHARGE, NO_LEAKAGE, kit_strips(cells))
    circuit = model.macro_circuit(cells, parameters, 12, 8)
    switches = sorted(e.name for e in circuit.nonlinear
                      if e.group in ("selector switches", "branch switches") and ":" not in e.name)
    assert switches == ["xcore.xm1_12", "xcore.xmsi_12", "xcore.xmso_12", "xcore.xmti3_12",
                        "xcore.xmto3_12", "xseli.xm12", "xselo.xm12"]
    assert model.figures(circuit).gain_db == pytest.approx(-13.4, abs=0.3)


def test_split_returns_are_ground():
    elements, _ = model.macro_elements(macro_cells())
    shunts = [e for e in elements if e.kind == "nmos" and e.name.startswith(("xcore.xms", "xcore.xmt"))]
    bleeds = [e for e in elements if e.name in ("xrbi", "xrbo")]
    assert len(shunts) == 40 and len(bleeds) == 2
    assert {e.nodes[2] for e in shunts} == {"0"}
    assert {e.nodes[1] for e in bleeds} == {"0"}


def test_renamed_return_is_no_ground(tmp_path):
    text = (ROOT / "cells/eldstep.spice").read_text().replace("VSSI", "VSSQ")
    (tmp_path / "eldstep.spice").write_text(text)
    cells = macro_cells()
    cells.update(model.read_subckts(tmp_path / "eldstep.spice"))
    elements, _ = model.macro_elements(cells)
    sources = {e.name: e.nodes[2] for e in elements if e.name in ("xcore.xmsi_12", "xcore.xmso_12")}
    assert sources == {"xcore.xmsi_12": "vssq", "xcore.xmso_12": "0"}


def test_half_width_m1_moves_the_step(tmp_path):
    text = (ROOT / "cells/att_core.spice").read_text()
    line = "XM1_12        ma_12     g1_12     mb_12     VSS sg13_lv_nmos w=56.465u l=0.13u ng=23"
    assert line in text
    (tmp_path / "att_core.spice").write_text(text.replace(line, line.replace("56.465u", "28.2u")))
    steps = []
    for cells in (macro_cells(), macro_cells(tmp_path / "att_core.spice")):
        parameters = Parameters(PAPER.series, PAPER.shunt, NO_CHARGE, NO_CHARGE, NO_CHARGE,
                                NO_CHARGE, NO_LEAKAGE, kit_strips(cells))
        through = model.figures(model.macro_circuit(cells, parameters, 0))
        branch = model.figures(model.macro_circuit(cells, parameters, 12))
        steps.append(model.step_db(through, branch))
    # f1 = 0.15 doubled adds 0.15 of the series leg, about 5 f1 dB
    assert 0.5 < steps[1] - steps[0] < 1.0


def test_numbers_and_lines():
    assert model.spice_number("4.955u") == pytest.approx(4.955e-6)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("100f") == pytest.approx(1e-13)
    assert model.spice_number("2k") == pytest.approx(2e3)
    with pytest.raises(model.ModelError, match="SPICE number"):
        model.spice_number("w4")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_subckts(tmp_path / "att_core.spice")
