import importlib.util
import os
import pathlib
import subprocess

import numpy as np
import pytest

from slosar import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("power", ROOT / "benches/power.py")
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)

NAMES = list(power.LOGIC_INPUTS)


def test_constant_supply_gives_its_product():
    time = np.linspace(0, 10e-6, 101)
    # ngspice's branch current is negative while the source delivers
    assert power.mean_power(time, np.full(101, 1.2), np.full(101, -5e-6), 2e-6, 8e-6) == pytest.approx(6e-6)


def test_a_swapped_current_reads_negative():
    time = np.linspace(0, 10e-6, 101)
    assert power.mean_power(time, np.full(101, 1.2), np.full(101, 5e-6), 2e-6, 8e-6) == pytest.approx(-6e-6)


def test_pulses_on_uneven_steps_average_over_the_window():
    # 1 uA base with 10 uA for 0.5 us of each 2 us period, on steps of 1 ns
    # around the pulses and 50 ns between them, over three whole periods
    edges = []
    for period in range(5):
        start = period * 2e-6
        edges.append(np.arange(start, start + 0.5e-6, 1e-9))
        edges.append(np.arange(start + 0.5e-6, start + 1.95e-6, 50e-9))
        edges.append(np.arange(start + 1.95e-6, start + 2e-6 - 0.5e-9, 1e-9))
    time = np.concatenate(edges)
    current = -np.where(np.round(time * 1e9) % 2000 < 500, 10e-6, 1e-6)
    mean = power.mean_power(time, np.ones_like(time), current, 2e-6, 8e-6)
    assert mean == pytest.approx(3.25e-6, rel=0.01)


def test_window_ends_are_interpolated():
    # a ramp of power from 0 to 10 uW over 10 us, read from 2.5 to 7.5 us, means 5 uW
    time = np.array([0.0, 10e-6])
    assert power.mean_power(time, np.array([1.0, 1.0]), np.array([0.0, -10e-6]), 2.5e-6, 7.5e-6) == pytest.approx(5e-6)


def test_a_short_record_fails():
    time = np.linspace(0, 5e-6, 51)
    with pytest.raises(measure.MeasurementError):
        power.mean_power(time, np.ones(51), -np.ones(51), 2e-6, 8e-6)


def test_a_value_that_is_not_finite_fails():
    time = np.linspace(0, 10e-6, 101)
    current = np.full(101, -1e-6)
    current[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        power.mean_power(time, np.ones(101), current, 2e-6, 8e-6)


def record(modes, decisions=11, late=0, timeout=0, start_ns=30501.0):
    # stamped on the logic's 1 ns tick, as the co-simulated controller writes them
    rows = {column: [] for column in measure.LOGIC_COLUMNS}
    for index, mode in enumerate(modes):
        values = {"time_ns": round(start_ns + 3333.333 * index), "mode": mode, "decisions": decisions,
                  "conversion_ns": 900.0, "raw": 1024 + index, "code": 512 + index, "cal_done": 1,
                  "late": late, "timeout": timeout, "trim": 32, "gain": 35000, "offset4": 4094}
        for column in measure.LOGIC_COLUMNS:
            rows[column].append(values[column])
    return {column: np.array(values, dtype=float) for column, values in rows.items()}


def test_three_normal_conversions_in_the_window():
    start, stop = power.window()
    codes, raws = power.check_conversions(record([7, 8, 8, 8, 8]), start, stop)
    assert codes == [513, 514, 515]
    assert raws == [1025, 1026, 1027]


def test_a_calibration_period_in_the_window_fails():
    start, stop = power.window()
    with pytest.raises(measure.MeasurementError):
        power.check_conversions(record([6, 7, 8, 8, 8]), start, stop)


def test_a_late_or_short_conversion_in_the_window_fails():
    start, stop = power.window()
    with pytest.raises(measure.MeasurementError):
        power.check_conversions(record([7, 8, 8, 8, 8], late=1), start, stop)
    with pytest.raises(measure.MeasurementError):
        power.check_conversions(record([7, 8, 8, 8, 8], decisions=10), start, stop)


def test_a_record_that_stops_early_fails():
    start, stop = power.window()
    with pytest.raises(measure.MeasurementError):
        power.check_conversions(record([7, 8, 8]), start, stop)


def test_recorded_inputs_are_read_in_order():
    scale, initial, events = power.read_vcd_events(ROOT / "tests/cases/logic_inputs_vcd.txt", NAMES)
    assert scale == pytest.approx(1e-12)
    assert initial == {"logic_clk": 0, "logic_rst_n": 0, "logic_ready": 0, "logic_dec": 0, "logic_pre_done": 1}
    assert events == [(201560, "logic_rst_n", 1), (501559, "logic_clk", 1), (505331, "logic_pre_done", 0),
                      (1421221, "logic_pre_done", 1)]


def test_mean_cycle_counts_rising_edges_in_the_window():
    events = [(t, "logic_ready", 1) for t in range(0, 1000, 100)] + [(t, "logic_ready", 0) for t in range(50, 1000, 100)]
    events += [(250, "logic_dec", 1)]
    events.sort()
    # rising edges at 200 to 700 ns, six in 0.6 us
    assert power.mean_cycle(events, 1e-9, "logic_ready", 200e-9, 800e-9) == pytest.approx(100e-9)
    with pytest.raises(measure.MeasurementError):
        power.mean_cycle(events, 1e-9, "logic_ready", 2e-6, 3e-6)


def test_stimulus_applies_each_change_at_its_time(tmp_path):
    initial = {"logic_clk": 0, "logic_rst_n": 0, "logic_ready": 0, "logic_dec": 1, "logic_pre_done": 1}
    events = [(2000, "logic_rst_n", 1), (2000, "logic_clk", 1), (5500, "logic_ready", 1)]
    power.write_stimulus(tmp_path / "stimulus.svh", 1e-9, initial, events)
    lines = (tmp_path / "stimulus.svh").read_text().splitlines()
    assert lines[5:] == ["#2000000;", "rst_n = 1'b1;", "clk = 1'b1;", "#3500000;", "ready = 1'b1;"]
    assert "dec = 1'b1;" in lines[:5]


def test_a_garbled_or_incomplete_vcd_fails(tmp_path):
    text = (ROOT / "tests/cases/logic_inputs_vcd.txt").read_text()
    (tmp_path / "garbled.vcd").write_text(text.replace("#501559", "#50x559"))
    with pytest.raises(measure.MeasurementError):
        power.read_vcd_events(tmp_path / "garbled.vcd", NAMES)
    (tmp_path / "unknown.vcd").write_text(text.replace("\n1!\n", "\nx!\n"))
    with pytest.raises(measure.MeasurementError):
        power.read_vcd_events(tmp_path / "unknown.vcd", NAMES)
    with pytest.raises(measure.MeasurementError):
        power.read_vcd_events(ROOT / "tests/cases/logic_inputs_vcd.txt", NAMES + ["logic_strobe"])
    with pytest.raises(measure.MeasurementError):
        power.read_vcd_events(tmp_path / "missing.vcd", NAMES)


def test_a_vcd_is_cut_at_the_window_end(tmp_path):
    power.cut_vcd(ROOT / "tests/cases/logic_inputs_vcd.txt", tmp_path / "cut.vcd", 0.9e-6)
    text = (tmp_path / "cut.vcd").read_text()
    assert text.rstrip().endswith("#505331\n0%\n#900000")
    assert "#1421221" not in text
    with pytest.raises(measure.MeasurementError):
        power.cut_vcd(ROOT / "tests/cases/logic_inputs_vcd.txt", tmp_path / "early.vcd", 0.1e-6)


def test_power_report_total():
    values = power.read_power_report(ROOT / "tests/cases/logic_power.rpt")
    assert values["total"] == pytest.approx(5.846460e-05)
    assert values["leakage"] == pytest.approx(8.735467e-07)


def test_a_garbled_or_missing_power_report_fails(tmp_path):
    text = (ROOT / "tests/cases/logic_power.rpt").read_text()
    (tmp_path / "garbled.rpt").write_text(text.replace("5.846460e-05 100.0%", "5.8464x0e-05 100.0%"))
    with pytest.raises(measure.MeasurementError):
        power.read_power_report(tmp_path / "garbled.rpt")
    # a total ten times its parts
    (tmp_path / "sum.rpt").write_text(text.replace("5.846460e-05 100.0%", "5.846460e-04 100.0%"))
    with pytest.raises(measure.MeasurementError):
        power.read_power_report(tmp_path / "sum.rpt")
    (tmp_path / "truncated.rpt").write_text(text.split("Total")[0])
    with pytest.raises(measure.MeasurementError):
        power.read_power_report(tmp_path / "truncated.rpt")
    with pytest.raises(measure.MeasurementError):
        power.read_power_report(tmp_path / "missing.rpt")


GATED_NETLIST = """module gated (clk, rst_n, enable, d, q_direct, q_gated);
  input clk, rst_n, enable, d;
  output q_direct, q_gated;
  wire clk_gated;
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(clk_gated));
  sg13g2_dfrbpq_1 direct (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_direct));
  sg13g2_dfrbpq_1 behind (.CLK(clk_gated), .D(d), .RESET_B(rst_n), .Q(q_gated));
endmodule
"""


def gated_vcd(periods, every):
    """A VCD of the gated netlist as Icarus dumps it, top nets and each cell's pins.

    clk has a 300 ns period, and the gate is open for one rising edge in every.
    """
    signals = {"clk": ["clk", "direct.CLK", "gate.CLK"], "rst_n": ["rst_n", "direct.RESET_B", "behind.RESET_B"],
               "enable": ["enable", "gate.GATE"], "d": ["d", "direct.D", "behind.D"],
               "q_direct": ["q_direct", "direct.Q"], "q_gated": ["q_gated", "behind.Q"],
               "clk_gated": ["clk_gated", "gate.GCLK", "behind.CLK"]}
    codes = {name: chr(33 + k) for k, name in enumerate(signals)}
    lines = ["$timescale 1 ns $end", "$scope module top $end"]
    scopes = {}
    for name, places in signals.items():
        for place in places:
            scope, _, pin = place.rpartition(".")
            scopes.setdefault(scope, []).append(f"$var wire 1 {codes[name]} {pin} $end")
    lines += scopes.pop("")
    for scope, variables in scopes.items():
        lines += [f"$scope module {scope} $end", *variables, "$upscope $end"]
    lines += ["$upscope $end", "$enddefinitions $end", "#0"]
    lines += [f"{int(name == 'rst_n')}{code}" for name, code in codes.items()]
    for period in range(periods):
        start = period * 300
        open_edge = period % every == 0
        lines += [f"#{start}", f"1{codes['clk']}"] + ([f"1{codes['clk_gated']}"] if open_edge else [])
        lines += [f"#{start + 150}", f"0{codes['clk']}"] + ([f"0{codes['clk_gated']}"] if open_edge else [])
        lines += [f"#{start + 160}", f"{int((period + 1) % every == 0)}{codes['enable']}"]
    lines.append(f"#{periods * 300}")
    return "\n".join(lines) + "\n"


def gated_power(folder, period_ns):
    """OpenSTA's power of the two registers of the gated netlist with its VCD."""
    liberty = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / power.TYPICAL_LIBERTY
    (folder / "gated.tcl").write_text(f"""read_liberty {liberty}
read_verilog gated.v
link_design gated
create_clock -name clk -period {period_ns} [get_ports clk]
read_vcd -scope top gated.vcd
report_power -digits 6 -instances [get_cells {{direct behind}}]
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "gated.tcl"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {fields[4]: float(fields[3]) for fields in map(str.split, result.stdout.splitlines())
            if len(fields) == 5 and fields[4] in ("direct", "behind")}


def test_a_register_behind_a_clock_gate_is_charged_at_its_recorded_rate(tmp_path):
    # The bench's logic figure rests on this. OpenSTA charges a clock pin on the
    # defined clock at the clock's period whatever the VCD says, and a clock pin
    # behind the library's gate at the rate that the VCD records.
    (tmp_path / "gated.v").write_text(GATED_NETLIST)
    (tmp_path / "gated.vcd").write_text(gated_vcd(220, 11))
    at_period = gated_power(tmp_path, 300)
    at_ten_periods = gated_power(tmp_path, 3000)
    assert at_period["direct"] > 0.1e-6
    assert at_period["behind"] < at_period["direct"] / 5
    assert at_ten_periods["direct"] < at_period["direct"] / 5
    assert at_ten_periods["behind"] == pytest.approx(at_period["behind"], rel=0.05)
