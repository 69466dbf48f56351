import importlib.util
import pathlib

import numpy as np
import pytest

from slosar.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("model_blocks", ROOT / "benches/model_blocks.py")
model_blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_blocks)

COUNTS = {"comparator_threshold_32": 1, "comparator_threshold_31": 1, "comparator_threshold_33": 1,
          "comparator_kick_0": 2, "comparator_kick_1": 2, "comparator_kick_2": 2}


def test_figures_of_a_known_log():
    figures = model_blocks.read_figures((CASES / "model_blocks.log").read_text(), COUNTS)
    assert figures["comparator_threshold_31"] == [-9.745e-05]
    assert figures["comparator_kick_2"] == [0.400224, -0.000126]
    model_blocks.check_log((CASES / "model_blocks.log").read_text())


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="comparator_threshold_31"):
        model_blocks.read_figures((CASES / "model_blocks_missing.log").read_text(), COUNTS)


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="comparator_threshold_33"):
        model_blocks.read_figures((CASES / "model_blocks_garbled.log").read_text(), COUNTS)


def test_wrong_count_repeat_and_word_fail():
    text = (CASES / "model_blocks.log").read_text()
    with pytest.raises(MeasurementError, match="holds 2 values"):
        model_blocks.read_figures(text, {**COUNTS, "comparator_kick_0": 1})
    with pytest.raises(MeasurementError, match="twice"):
        model_blocks.read_figures(text + "comparator_threshold_32 = 1e-4\n", COUNTS)
    with pytest.raises(MeasurementError, match="not a number"):
        model_blocks.read_figures(text.replace("= 0.0001624", "= unbracketed"), COUNTS)
    with pytest.raises(MeasurementError, match="not finite"):
        model_blocks.read_figures(text.replace("= 0.0001624", "= nan"), COUNTS)


def test_stopped_run_fails():
    with pytest.raises(MeasurementError, match="Timestep too small"):
        model_blocks.check_log((CASES / "model_blocks_stopped.log").read_text())


def test_unfilled_token_fails():
    assert model_blocks.substitute("cbus vcap 0 {$BUS_CAP}", {"BUS_CAP": "1.5e-12"}) == "cbus vcap 0 {1.5e-12}"
    assert model_blocks.substitute("echo $&half $run", {}) == "echo $&half $run"
    with pytest.raises(MeasurementError, match="TRIP"):
        model_blocks.substitute("compose trip values $TRIP", {})


def test_kick_gain_slope():
    # kept kick of -0.3 mV per volt held, with an offset that the slope ignores
    held = [-0.4, 0.0, 0.4]
    assert model_blocks.least_squares_slope(held, [2e-6 - 3e-4 * x for x in held]) == pytest.approx(-3e-4)
    with pytest.raises(MeasurementError):
        model_blocks.least_squares_slope([0.1, 0.1], [0.0, 1.0])


def charge_sharing(sampled, bus, capacitors, sampling=2.2e-12):
    """Readings of an ideal charge-sharing conversion, bit 8 positive and the rest negative.

    Each floating bit holds bus across capacitors[k], and connecting it
    shares the difference with both plates, so the difference falls by the
    attenuation and the bit's charge lands on top.
    """
    readings = [(sampled, bus, 0.0)]
    total = sampling
    difference = sampled
    for k, (capacitor, sign) in enumerate(zip(capacitors, model_blocks.DAC_SIGNS)):
        difference = (total * difference + sign * 2 * capacitor * bus) / (total + 2 * capacitor)
        total += 2 * capacitor
        readings.append((difference, bus, (k + 1) * 200e-9))
    return readings


def test_input_referred_steps_of_an_ideal_dac():
    # 2.7 fF units, so a step is 2 C vbus / Cs, 0.2513 V for bit 8 at 0.4 V on 2.2 pF
    unit = 2.7e-15
    capacitors = [unit * 2 ** (8 - k) for k in range(9)] + [unit / 2]
    zero = charge_sharing(0.0, 0.4, capacitors)
    negative = charge_sharing(model_blocks.DAC_INPUT, 0.4, capacitors)
    stepped = charge_sharing(0.0, 0.4 * 1.001, capacitors)
    steps, supply, attenuation, bus = model_blocks.dac_figures(zero, negative, stepped, 0.0)
    expected = np.array([2 * c * 0.4 / 2.2e-12 for c in capacitors])
    assert steps == pytest.approx(expected, rel=1e-9)
    assert steps[0] == pytest.approx(0.25135, rel=1e-4)
    assert supply == pytest.approx(expected * 0.001 / model_blocks.DAC_SUPPLY_STEP, rel=1e-6)
    assert attenuation[-1] == pytest.approx(2.2e-12 / (2.2e-12 + 2 * sum(capacitors)))
    assert bus == 0.4


def test_steps_keep_their_sign_and_droop():
    # bits of opposite polarity come out positive, and a droop rate scales each
    # step back to the bus of bit 8's connection
    unit = 2.7e-15
    capacitors = [unit * 2 ** (8 - k) for k in range(9)] + [unit / 2]
    zero = charge_sharing(0.0, 0.4, capacitors)
    negative = charge_sharing(model_blocks.DAC_INPUT, 0.4, capacitors)
    steps, _, _, _ = model_blocks.dac_figures(zero, negative, zero, 1e3)
    plain, _, _, _ = model_blocks.dac_figures(zero, negative, zero, 0.0)
    assert np.all(plain > 0)
    assert steps[1] / plain[1] == pytest.approx(np.exp(1e3 * 200e-9))
    assert steps[0] == pytest.approx(plain[0])


def test_dac_runs_that_do_not_attenuate_fail():
    unit = 2.7e-15
    capacitors = [unit * 2 ** (8 - k) for k in range(9)] + [unit / 2]
    zero = charge_sharing(0.0, 0.4, capacitors)
    with pytest.raises(MeasurementError, match="same difference"):
        model_blocks.dac_figures(zero, zero, zero, 0.0)
    with pytest.raises(MeasurementError, match="readings"):
        model_blocks.dac_figures(zero[:-1], zero, zero, 0.0)


def test_bit_order_puts_bit_0_first():
    assert model_blocks.bit_order([8, 7, 6, 5, 4, 3, 2, 1, 0, "half"]) == [0, 1, 2, 3, 4, 5, 6, 7, 8, "half"]


def test_vector_keeps_negative_values_apart():
    # compose reads "-1e-05 -2e-05" as one difference, so each value is bracketed
    assert model_blocks.vector([-1e-5, 2e-5]) == "(-1e-05) (2e-05)"


def test_retried_stop_is_excused_once():
    # a pre-charge that stopped and ran again prints one retry line, which excuses its stop
    stopped = (CASES / "model_blocks_stopped.log").read_text()
    assert model_blocks.check_log(stopped + "charge_retry_1 = 1.000000e+00\n") == 1
    with pytest.raises(MeasurementError, match="Timestep too small"):
        model_blocks.check_log(stopped + stopped + "charge_retry_1 = 1.000000e+00\n")
    with pytest.raises(MeasurementError, match="fewer runs stopped"):
        model_blocks.check_log((CASES / "model_blocks.log").read_text() + "charge_retry_1 = 1.000000e+00\n")


def stepping(name):
    """The lines of a core deck that set how ngspice steps its pre-charges."""
    lines = [line.strip() for line in (ROOT / "benches/model_blocks" / f"{name}.sp").read_text().splitlines()]
    return [line for line in lines if line.startswith((".include", ".option", "bpace", "xpace", "set ", "tran "))]


def test_charge_and_release_decks_step_alike():
    # charge_error_lsb compares the held bus of the two decks, so a difference in
    # their tolerances, step limits or pacing would read as an error of the model
    assert stepping("charge") == stepping("release")
    assert any(line.startswith("xpace") for line in stepping("charge"))


def test_tables_are_filled_between_simulated_points():
    values = {k: 2.0 * k for k in model_blocks.SIMULATED}
    table = model_blocks.fill_table(values)
    assert len(table) == model_blocks.POINTS
    assert table == pytest.approx([2.0 * k for k in range(model_blocks.POINTS)])
    assert all(table[k] == values[k] for k in model_blocks.SIMULATED)
    with pytest.raises(MeasurementError, match="expected"):
        model_blocks.fill_table({k: 0.0 for k in range(model_blocks.POINTS)})
