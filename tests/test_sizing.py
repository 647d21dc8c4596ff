# ---------------------------------------------------------------------------
# test_sizing.py  Width solver against known answers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from eldstep import sizing
from eldstep.sizing import Branch, SwitchData, SwitchFit

# equal third-order conductance per width in series and shunt, as the paper assumes
IDEAL = SwitchData(SwitchFit(650.0, -4.5e-3), SwitchFit(650.0, -4.5e-3), 1.7e-15)
MEASURED = SwitchData(SwitchFit(650.4, -4.40e-3), SwitchFit(650.4, -4.72e-3), 1.7e-15)


# ---------------------------------------------------------------------------
# Cancellation against the paper's Pi-attenuator analysis
# ---------------------------------------------------------------------------

# Both shunt legs at one fraction f = switch on-resistance over leg total
# (resistor plus switch), ideal 50-ohm ports, no selectors.
@pytest.mark.parametrize("step, ratio", [(6, 1.36), (12, 0.98), (18, 0.87), (24, 0.83)])
@pytest.mark.parametrize("f1", [0.1, 0.25])
def test_ratio_matches_paper(step, ratio, f1):
    assert sizing.solve_ideal_ratio(step, IDEAL, f1) == pytest.approx(ratio, abs=0.006)


def test_ratio_closed_form():
    for step in (6, 12, 18, 24):
        a = 10 ** (-step / 20)
        expected = ((1 + a * a) / (2 * (1 - a) ** 2)) ** (1 / 3)
        assert sizing.solve_ideal_ratio(step, IDEAL) == pytest.approx(expected, rel=1e-6)


def test_series_width_of_paper_example():
    # -6 dB, output shunt 20 um and input shunt 40 um give M1 of 88 um (equation 6)
    width = sizing.solve_series_width(6.0, IDEAL, shunt_in_um=40.0, shunt_out_um=20.0)
    assert width == pytest.approx(88.0, abs=0.5)


def test_series_width_follows_shunt_order():
    a = 10 ** (-6 / 20)

    def equation6(out_um, in_um):
        return 2 ** (4 / 3) * a / (1 - a) * ((1 - a) * a * a / out_um ** 3
                                             + (1 - a) / in_um ** 3) ** (-1 / 3)

    swapped = sizing.solve_series_width(6.0, IDEAL, shunt_in_um=20.0, shunt_out_um=40.0)
    assert swapped == pytest.approx(equation6(40.0, 20.0), rel=2e-3)
    assert swapped == pytest.approx(63.2, abs=0.5)


# ---------------------------------------------------------------------------
# First-order drift
# ---------------------------------------------------------------------------

def bare_branch(step, f1=1e-6, fy=1e-6, selector=1e-4):
    series, shunt = sizing.ideal_pi(step)
    return Branch(step, f1, fy, series, shunt, selector)


def test_drift_of_through_selectors():
    # only the through path moves: step = -20 log(100 / (100 + 2 s r0))
    r0 = 8.0
    expected = -20 / math.log(10) * 2 * r0 / (100 + 2 * r0)
    drift = sizing.drift_db(bare_branch(12.0), IDEAL, r0)
    assert drift == pytest.approx(expected, abs=2e-3)
    assert drift == pytest.approx(-1.198, abs=2e-3)


def pi_loss_db(series, shunt, port=50.0):
    load = shunt * port / (shunt + port)
    zin = shunt * (series + load) / (shunt + series + load)
    vin = 2 * zin / (port + zin)
    return -20 * math.log10(vin * load / (series + load))


def test_drift_of_series_switch():
    f1 = 0.3
    branch = bare_branch(12.0, f1=f1)
    series, shunt = sizing.ideal_pi(12.0)
    h = 1e-4
    expected = (pi_loss_db(series * (1 + f1 * h), shunt)
                - pi_loss_db(series * (1 - f1 * h), shunt)) / (2 * h)
    drift = sizing.drift_db(branch, IDEAL, 1e-4)
    assert expected > 0
    assert drift == pytest.approx(expected, rel=1e-3)


def test_drift_of_shunt_switches_has_opposite_sign():
    drift = sizing.drift_db(bare_branch(12.0, fy=0.3), IDEAL, 1e-4)
    assert drift < -0.5


def test_resistor_drift_of_bare_pi():
    # a matched Pi's loss is stationary in its impedance level
    series, shunt = sizing.ideal_pi(12.0)
    h = 1e-4
    expected = (pi_loss_db(series * (1 + h), shunt * (1 + h))
                - pi_loss_db(series * (1 - h), shunt * (1 - h))) / (2 * h)
    assert abs(expected) < 1e-6
    assert abs(sizing.resistor_drift_db(bare_branch(12.0), IDEAL, 1e-4)) < 1e-4


@pytest.mark.parametrize("step, f1", [(6, 0.22), (24, 0.12)])
def test_resistor_drift_of_solved_branch(step, f1):
    # switch drift is nulled and the matched branch is stationary as a whole, so
    # its resistors move the step by minus the through path's drift
    r0 = 8.0
    through = 20 / math.log(10) * 2 * r0 / (100 + 2 * r0)
    branch = sizing.solve_branch(step, f1, MEASURED, r0)
    assert sizing.resistor_drift_db(branch, MEASURED, r0) == pytest.approx(-through, abs=0.01)


# ---------------------------------------------------------------------------
# Solved branches
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step, f1", [(6, 0.22), (12, 0.15), (24, 0.12)])
def test_solved_branch_is_matched_cancelled_and_driftless(step, f1):
    branch = sizing.solve_branch(step, f1, MEASURED, 8.0)
    assert sizing.step_db(branch, MEASURED, 8.0) == pytest.approx(step, abs=1e-6)
    assert sizing.input_match(branch, MEASURED) == pytest.approx(0, abs=1e-6)
    assert sizing.cancellation(branch, MEASURED) == pytest.approx(0, abs=1e-6)
    assert abs(sizing.drift_db(branch, MEASURED, 8.0)) < 1e-5
    assert abs(sizing.step_db(branch, MEASURED, 8.0, scale=1.45) - step) < 0.01


def test_trim_unit_sets_lsb_and_range():
    branch = sizing.solve_branch(12.0, 0.15, MEASURED, 8.0)
    branch = sizing.solve_trim_unit(branch, MEASURED, 8.0, lsb_db=0.095)
    steps = sizing.trim_steps(branch, MEASURED, 8.0)
    assert np.max(np.abs(np.diff(steps))) == pytest.approx(0.095, abs=1e-4)
    assert np.all(np.diff(steps) > 0)
    assert steps[0] - steps[8] < -0.6 and steps[15] - steps[8] > 0.6
    assert steps[8] == pytest.approx(12.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def test_strip_width_inverts_resistance():
    for ohms, length in ((30.0, 7.7), (4000.0, 7.7), (500.0, 2.0)):
        width = sizing.rppd_width(ohms, length)
        assert sizing.rppd_ohms(width, length) == pytest.approx(ohms, rel=1e-9)


def test_parallel_strips_divide():
    strips = sizing.strips_for(32.6, 7.71)
    assert strips.parallel > 1 and strips.series == 1
    assert strips.width <= sizing.MAX_STRIP_WIDTH
    assert strips.realized == pytest.approx(32.6, rel=2e-3)
    single = sizing.Strips(4000.0, 1, 1, 0.5, 7.71)
    double = sizing.Strips(2000.0, 2, 1, 0.5, 7.71)
    assert double.realized == pytest.approx(single.realized / 2)


def test_series_strips_for_a_high_value():
    # one 0.5 x 1 um strip is 260 / 0.512 + 140 = 647.8 ohm, so 4000 ohm takes 7
    strips = sizing.strips_for(4000.0, 1.0)
    assert (strips.parallel, strips.series) == (1, 7)
    assert strips.width >= sizing.MIN_STRIP_WIDTH
    assert strips.realized == pytest.approx(4000.0, rel=5e-3)
    assert strips.area == pytest.approx((7 * strips.width + 6 * 0.18 + 0.4) * (1.0 + 1.22))


def test_drawn_area_of_strips():
    # PCell outline: poly plus 0.2 um each side, body plus 0.61 um each end
    assert sizing.rppd_area(1, 0.5, 0.5) == pytest.approx(0.9 * 1.72)
    four = sizing.Strips(11.8, 4, 1, 4.2, 0.5)
    assert four.area == pytest.approx((4 * 4.2 + 3 * 0.18 + 0.4) * 1.72)
    assert four.area == pytest.approx(30.5128)


def test_strip_coefficient_with_length():
    assert sizing.rppd_tc(70 * 950 / (260 * 170)) == pytest.approx(0, abs=1e-12)
    assert sizing.rppd_tc(7.64) * 1e6 == pytest.approx(131.9, abs=0.1)
    assert sizing.rppd_tc(0.5) * 1e6 == pytest.approx(-222.0, abs=0.1)


def lone(ohms, current=None):
    return lambda length: [("r", sizing.strips_for(ohms, length, current))]


def test_least_area_length_of_a_low_value():
    # area grows with length for any fixed count, so the shortest strip wins
    # while the current rating does not bind
    assert sizing.least_area_length(lone(12.0, 1e-3)) == pytest.approx(0.5)


def test_strip_rating_binds_on_metal1():
    # Metal1 over the head is 0.04 um narrower than the strip, at 1 mA/um
    assert sizing.strip_rating(3.1) == pytest.approx(3.06e-3)
    assert sizing.strip_rating(0.5) == pytest.approx(0.46e-3)


def test_strips_in_series_carry_a_volt():
    # -6 dB main shunt leg: 132 ohm with 1 V peak is 7.58 mA. One 1.31 um strip
    # is 3.1 um wide (3.06 mA rated); n strips in series are n times as wide
    # for the same leg. Two in series are two chains of 3.1 um strips (3.79 mA
    # each, over), three are two chains of 4.65 um strips (4.61 mA rated).
    strips = sizing.strips_for(132.0, 1.31)
    assert (strips.parallel, strips.series) == (2, 3)
    assert strips.realized == pytest.approx(132.0, rel=5e-3)
    assert 1.0 / 132.0 / strips.parallel <= sizing.strip_rating(strips.width)
    # R1 halves end on the far head, so their count in series is odd
    half = sizing.strips_for(66.0, 1.31, 1.0 / 132.0, odd=True)
    assert half.series % 2 == 1
    assert 1.0 / 132.0 / half.parallel <= sizing.strip_rating(half.width)


def test_no_chain_carries_the_current():
    with pytest.raises(sizing.SolverError, match="carries"):
        sizing.strips_for(1.0, 0.5, 100.0)


def test_least_area_length_of_a_high_value():
    # 4000 ohm: one strip (0.9 x 8.82), two in series (1.58 x 4.88) or three
    # (2.26 x 3.57) at their shortest lengths; two is least, at 0.5 um width
    hand = (4000.0 / 2 - 70 / 0.5) * (0.5 + 0.012) / 260
    length = sizing.least_area_length(lone(4000.0))
    assert hand < length <= hand + sizing.GRID
    assert sizing.strips_for(4000.0, length).series == 2


def test_least_area_length_obeys_limit():
    length = sizing.least_area_length(lone(12.0), lambda value: value >= 1.5)
    assert length == pytest.approx(1.5)
    with pytest.raises(sizing.SolverError, match="drift"):
        sizing.least_area_length(lone(12.0), lambda value: False)


def test_branch_strips_share_length_and_unit():
    branch = sizing.solve_branch(12.0, 0.15, MEASURED, 8.0)
    branch = sizing.solve_trim_unit(branch, MEASURED, 8.0)
    design = sizing.build_design(branch, MEASURED, 8.0)
    unit = design.leg("trim 0")
    assert unit.series > 1
    for bit in range(sizing.TRIM_BITS):
        leg = design.leg(f"trim {bit}")
        assert (leg.parallel, leg.series, leg.width) == (2 ** bit, unit.series, unit.width)
        assert leg.realized == pytest.approx(unit.realized / 2 ** bit)
    assert {leg.length for _, leg in design.legs} == {design.strip_length}
    for _, leg in design.legs:
        assert sizing.MIN_STRIP_WIDTH <= leg.width <= sizing.MAX_STRIP_WIDTH
        assert leg.realized == pytest.approx(leg.ohms, rel=5e-3)
    drift = sizing.temperature_drift_db(design.resistor_drift, design.strip_length)
    assert max(abs(value) for value in drift) <= sizing.RESISTOR_DRIFT_DB

    single = sizing.build_design(branch, MEASURED, 8.0, length_by="unit")
    assert single.leg("trim 0").series == 1
    assert single.leg("trim 0").realized == pytest.approx(single.leg("trim 0").ohms, rel=1e-3)
    assert design.area < single.area / 3


def test_gate_resistor_time_constant():
    ohms, length = sizing.gate_resistor(50.0, 2e-15)
    assert ohms == pytest.approx(60e3)
    drawn = 1360 * length / (0.5 - 0.08) + 160 / 0.5
    assert drawn == pytest.approx(60e3, rel=1e-3)


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def write_sweep(path, voltage, current):
    np.savetxt(path, np.column_stack([voltage, current]))


def test_fit_recovers_polynomial(tmp_path):
    voltage = np.linspace(-0.2, 0.2, 401)
    current = 10 * (voltage / 650.0 + 1e-4 * voltage ** 2 - 4.4e-3 * voltage ** 3)
    write_sweep(tmp_path / "s.dat", voltage, current)
    fit = sizing.fit_switch(*sizing.read_sweep(tmp_path / "s.dat"), 10.0)
    assert fit.ron_um == pytest.approx(650.0, rel=1e-6)
    assert fit.g3_um == pytest.approx(-4.4e-3, rel=1e-6)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(sizing.SweepError, match="missing"):
        sizing.read_sweep(tmp_path / "series.dat")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "series.dat"
    path.write_text("-2.0e-01 -2.8e-03\n-1.9e-01 not-a-number\n")
    with pytest.raises(sizing.SweepError, match="garbled"):
        sizing.read_sweep(path)


def test_short_sweep_fails(tmp_path):
    voltage = np.linspace(-0.05, 0.05, 101)
    write_sweep(tmp_path / "series.dat", voltage, voltage / 65.0)
    with pytest.raises(sizing.SweepError, match="spans"):
        sizing.read_sweep(tmp_path / "series.dat")


def test_single_column_fails(tmp_path):
    np.savetxt(tmp_path / "gate.dat", np.arange(5.0))
    with pytest.raises(sizing.SweepError, match="columns"):
        sizing.read_columns(tmp_path / "gate.dat", 2)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SweepError, match="PDK_ROOT"):
        sizing.run_sweeps(sizing.CORNERS["tt"], tmp_path)


# ---------------------------------------------------------------------------
# T branch of the variant against the paper's T-attenuator analysis
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step, width", [(6, 19.0), (18, 66.0)])
def test_t_shunt_width_of_paper_example(step, width):
    # M1 = M2 = 40 um between ideal matched ports (section II-B, equation 9)
    assert sizing.t_shunt_width_closed(step, 40.0, 40.0) == pytest.approx(width, abs=0.6)
    assert sizing.solve_t_shunt_width(step, IDEAL, 40.0, 40.0) == pytest.approx(width, abs=0.6)


def test_t_matching_of_appendix():
    for step in sizing.T_STEPS_DB:
        a = 10 ** (-step / 20)
        series, shunt = sizing.ideal_t(step)
        load = series + 50.0
        parallel = shunt * load / (shunt + load)
        assert series + parallel == pytest.approx(50.0, rel=1e-12)
        assert parallel / (series + parallel) * 50.0 / load == pytest.approx(a, rel=1e-12)


def test_t_branch_at_one_fraction_has_no_drift_of_its_own():
    through = 650.0 / 145.0
    delta = 1e-3
    up = sizing.gain_db(sizing.t_through_network(MEASURED, through, 1 + delta))
    down = sizing.gain_db(sizing.t_through_network(MEASURED, through, 1 - delta))
    through_slope = (up - down) / (2 * delta)
    for step in (3.0, 12.0, 21.0):
        series, shunt = sizing.ideal_t(step)
        branch = sizing.TBranch(step, 0.3, 0.3, series, shunt)
        assert sizing.t_drift_db(branch, MEASURED, through) == pytest.approx(through_slope, abs=1e-5)


@pytest.mark.parametrize("step, f1", [(3.0, 0.5), (12.0, 0.3), (21.0, 0.2)])
def test_solved_t_branch_is_matched_and_cancelled(step, f1):
    through = 650.0 / 145.0
    branch = sizing.solve_t_branch(step, f1, MEASURED, through)
    assert sizing.t_input_match(branch, MEASURED) == pytest.approx(0.0, abs=1e-8)
    assert sizing.t_step_db(branch, MEASURED, through) == pytest.approx(step, abs=1e-8)
    assert sizing.t_cancellation(branch, MEASURED) == pytest.approx(0.0, abs=1e-8)
    assert 0.0 < branch.fy < 1.0


@pytest.mark.parametrize("step, m1_um", [(3.0, 82.0), (6.0, 42.0), (12.0, 56.0)])
def test_t_branch_nulls_its_drift_with_m2(step, m1_um):
    through = 650.4 / 145.0
    series, _ = sizing.ideal_t(step)
    branch = sizing.solve_t_branch_least_drift(step, 650.4 / m1_um / series, MEASURED, through)
    assert sizing.t_drift_db(branch, MEASURED, through) == pytest.approx(0.0, abs=1e-6)
    assert sizing.t_cancellation(branch, MEASURED) == pytest.approx(0.0, abs=1e-8)
    assert sizing.t_step_db(branch, MEASURED, through) == pytest.approx(step, abs=1e-8)


def test_t_branch_of_21_db_keeps_a_bounded_drift():
    # M2 at 0.9 of its leg cannot null the drift, and what is left stays
    # within 0.5 dB per unit of on-resistance scale
    through = 650.4 / 145.0
    series, _ = sizing.ideal_t(21.0)
    branch = sizing.solve_t_branch_least_drift(21.0, 650.4 / 136.0 / series, MEASURED, through)
    assert branch.f2 == pytest.approx(0.9)
    assert -0.5 < sizing.t_drift_db(branch, MEASURED, through) < 0.0


# ---------------------------------------------------------------------------
# Network at a frequency
# ---------------------------------------------------------------------------

def test_network_with_a_capacitor_at_the_load():
    # 50 ohm in series, 2 pF across the 50 ohm load, 2 V behind 50 ohm
    network = sizing.Network()
    network.resistor("r", "rfin", "rfout", 50.0)
    network.capacitor("c", "rfout", "0", 2e-12)
    assert network.solve("rfin", "rfout").gain() == pytest.approx(2.0 / 3.0)

    load = 50.0 / (1 + 2j * math.pi * 1e9 * 50.0 * 2e-12)
    gain = network.solve("rfin", "rfout", frequency=1e9).gain()
    assert gain == pytest.approx(2.0 * load / (100.0 + load), rel=1e-12)
    assert abs(gain) == pytest.approx(0.615, abs=1e-3)


def test_im3_of_a_switch_follows_its_voltage_phase():
    # A lone series switch: its 2 f1 - f2 current is g3 |v|^2 v, and the load
    # sees it through the transfer impedance from the switch's terminals.
    network = sizing.Network()
    network.switch("m", "rfin", "rfout", 10.0, -4e-3)
    network.capacitor("c", "rfout", "0", 1e-12)
    solution = network.solve("rfin", "rfout", frequency=2e9)
    across = solution.voltages[0] - solution.voltages[1]
    expected = -4e-3 * abs(across) ** 2 * across * (solution.impedance[1, 1]
                                                     - solution.impedance[1, 0])
    assert solution.im3() == pytest.approx(expected, rel=1e-12)
    assert abs(np.angle(across)) > 0.1


# ---------------------------------------------------------------------------
# T branches with the rest of the macro on the ports
# ---------------------------------------------------------------------------

THROUGH_T = 650.4 / 145.0
WITH_OFF = sizing.SwitchData(MEASURED.series, MEASURED.shunt, 1.7e-15, 0.4e-15)


def test_t_cancellation_at_the_tone_without_loads_is_that_at_dc():
    bare = sizing.TPorts(1e9, pad_farads=0.0, bleed_ohms=0.0)
    dc = sizing.solve_t_branch(12.0, 0.37, MEASURED, THROUGH_T, 0.85)
    tone = sizing.solve_t_branch(12.0, 0.37, MEASURED, THROUGH_T, 0.85, ports=bare)
    assert tone.fy == pytest.approx(dc.fy, rel=1e-9)
    assert sizing.t_iip3(dc, MEASURED) == math.inf or sizing.t_iip3(dc, MEASURED) > 80


def test_t_branch_cancelled_with_the_off_paths():
    branches = [sizing.solve_t_branch(step, 0.4, WITH_OFF, THROUGH_T, 0.8)
                for step in sizing.T_STEPS_DB]
    ports = sizing.t_ports(WITH_OFF, branches, 12.0)
    assert len(ports.others) == 6
    assert ports.bleed_ohms == pytest.approx(1360 * 3.6 / 0.42 + 320)

    branch = sizing.solve_t_branch(12.0, 0.4, WITH_OFF, THROUGH_T, 0.8, ports=ports)
    assert sizing.t_cancellation(branch, WITH_OFF, ports) == pytest.approx(0.0, abs=1e-8)
    assert sizing.t_input_match(branch, WITH_OFF) == pytest.approx(0.0, abs=1e-8)
    assert sizing.t_step_db(branch, WITH_OFF, THROUGH_T) == pytest.approx(12.0, abs=1e-8)

    # the off paths turn the IM3 currents apart, so only part of them cancels
    alone = branches[sizing.T_STEPS_DB.index(12.0)]
    assert 0.97 < branch.fy / alone.fy < 1.03
    assert 30.0 < sizing.t_iip3(branch, WITH_OFF, ports) < 60.0
    assert sizing.t_iip3(branch, WITH_OFF, ports) > sizing.t_iip3(
        branch, WITH_OFF, ports, {"m1"}) + 6


def test_t_trim_unit_sets_lsb_and_range():
    branch = sizing.solve_t_branch(12.0, 0.37, MEASURED, THROUGH_T, 0.85)
    branch = sizing.solve_t_trim_unit(branch, MEASURED, THROUGH_T, lsb_db=0.095)
    steps = sizing.t_trim_steps(branch, MEASURED, THROUGH_T)
    assert np.max(np.abs(np.diff(steps))) == pytest.approx(0.095, abs=1e-4)
    assert np.all(np.diff(steps) > 0)
    assert steps[0] - steps[8] < -0.6 and steps[15] - steps[8] > 0.5
    assert steps[8] == pytest.approx(12.0, abs=1e-6)

    # every sub-leg at M3's fraction, so a code keeps the cancellation
    for code in (0, 15):
        network = sizing.t_branch_network(branch, MEASURED, code=code)
        for name, a, b, g, g3 in network.elements:
            if name.startswith("m_m3"):
                assert g3 / g == pytest.approx(MEASURED.shunt.g3_um * 650.4, rel=1e-9)


def test_t_branch_strips_carry_their_current():
    branch = sizing.solve_t_branch_least_drift(3.0, 0.7, MEASURED, THROUGH_T)
    branch = sizing.solve_t_trim_unit(branch, MEASURED, THROUGH_T)
    design = sizing.build_t_design(branch, MEASURED, THROUGH_T, sizing.TPorts(1e9))
    targets = {"R1a": 0.3 * branch.series_ohms,
               "R1b": (1 - branch.f2) * branch.series_ohms,
               "R3 main": sizing.main_ohms(branch)}
    for name, ohms in targets.items():
        assert design.leg(name).realized == pytest.approx(ohms, rel=5e-3)
    unit = design.leg("trim 0")
    for bit in range(sizing.TRIM_BITS):
        assert design.leg(f"trim {bit}").realized == pytest.approx(unit.realized / 2 ** bit)
    for _, leg in design.legs:
        assert leg.length == design.strip_length
        current = sizing.leg_current(leg.ohms)
        assert current / leg.parallel <= sizing.strip_rating(leg.width) * (1 + 1e-9)
    assert design.leg("R1a").parallel > 10
    assert design.shunt_um == pytest.approx(
        MEASURED.shunt.width(branch.fy * branch.shunt_ohms), rel=1e-9)


def test_every_t_branch_sized_and_tabled(tmp_path, monkeypatch):
    voltage = np.linspace(-0.2, 0.2, 401)
    folder = tmp_path / "tt"
    folder.mkdir()
    for name, fit in (("series", MEASURED.series), ("shunt", MEASURED.shunt)):
        write_sweep(folder / f"{name}.dat", voltage,
                    10 * (voltage / fit.ron_um + fit.g3_um * voltage ** 3))
    np.savetxt(folder / "gate.dat", [[1e6, 17e-15]])
    np.savetxt(folder / "off.dat", [[1e9, 4e-15]])
    output = tmp_path / "table.txt"
    monkeypatch.setattr("sys.stdout", open(tmp_path / "stdout.txt", "w"))
    sizing.main(["--variant", "t", "--workdir", str(tmp_path), "--reuse",
                 "--output", str(output)])
    text = output.read_text()
    assert text.startswith(f"generated by: python -m eldstep.sizing --variant t --corner tt "
                           f"--workdir {tmp_path} --output {output}\n")
    assert "off series switch 0.400 fF/um" in text

    designs = sizing.size_t_all(sizing.load_switches(folder))
    assert [d.branch.step_db for d in designs] == list(sizing.T_STEPS_DB)
    for d in designs:
        b = d.branch
        assert d.m1_um == pytest.approx(
            650.4 / (sizing.T_SERIES_FRACTIONS[b.step_db] * b.series_ohms), rel=1e-3)
        assert d.steps[sizing.MID_CODE] == pytest.approx(b.step_db, abs=1e-6)
        assert np.max(np.abs(np.diff(d.steps))) == pytest.approx(sizing.LSB_TARGET_DB, abs=1e-4)
        assert abs(d.drift) < 0.5
        assert d.iip3 > d.iip3_m1


def test_off_switch_sweep_missing_or_implausible_fails(tmp_path):
    voltage = np.linspace(-0.2, 0.2, 401)
    for name in ("series", "shunt"):
        write_sweep(tmp_path / f"{name}.dat", voltage, voltage / 65.0)
    np.savetxt(tmp_path / "gate.dat", [[1e6, 17e-15]])
    with pytest.raises(sizing.SweepError, match="off.dat is missing"):
        sizing.load_switches(tmp_path)
    np.savetxt(tmp_path / "off.dat", [[1e9, 4e-12]])
    with pytest.raises(sizing.SweepError, match="off switch capacitance"):
        sizing.load_switches(tmp_path)
