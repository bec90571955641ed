# ----------------------------------------------------------------------
# test_edges.py
# Known-answer tests for the waveform measurements
# ----------------------------------------------------------------------
import numpy as np
import pytest

from benches import edges
from benches.edges import MeasureError

NS = 1e-9


# ---------------------------------------------------------------- helpers

def pulses(time, edges_at, high=1.2, slope=0.1 * NS):
    """Trapezoid wave that starts low and toggles at each time in edges_at."""
    signal = np.zeros_like(time)
    level = 0.0
    for k, at in enumerate(edges_at):
        target = high if k % 2 == 0 else 0.0
        ramp = np.clip((time - at) / slope + 0.5, 0.0, 1.0)
        signal = np.where(time >= at - slope / 2, level + (target - level) * ramp, signal)
        level = target
    return signal


def write_wrdata(path, time, columns):
    data = np.empty((len(time), 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data)


TIME = np.linspace(0, 400 * NS, 40001)


# ---------------------------------------------------------------- reading

def test_read_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, TIME, [TIME * 2, TIME * 3])
    time, wave = edges.read_wrdata(str(path), ["a", "b"])
    assert np.allclose(wave["b"], TIME * 3)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        edges.read_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_read_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        edges.read_wrdata(str(path), ["a"])


def test_read_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, TIME, [TIME])
    with pytest.raises(MeasureError):
        edges.read_wrdata(str(path), ["a", "b"])


def test_read_split_time_axis(tmp_path):
    path = tmp_path / "wave.txt"
    data = np.column_stack([TIME, TIME, TIME * 1.5, TIME])
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        edges.read_wrdata(str(path), ["a", "b"])


# ---------------------------------------------------------------- edges

def test_crossings_direction():
    wave = pulses(TIME, [100 * NS, 250 * NS])
    assert edges.crossings(TIME, wave, 0.6, "rise") == pytest.approx([100 * NS], abs=0.01 * NS)
    assert edges.crossings(TIME, wave, 0.6, "fall") == pytest.approx([250 * NS], abs=0.01 * NS)
    with pytest.raises(ValueError):
        edges.crossings(TIME, wave, 0.6, "up")


def test_phase_gaps_known():
    first = pulses(TIME, [10 * NS, 100 * NS, 200 * NS, 300 * NS])
    second = pulses(TIME, [112 * NS, 180 * NS, 330 * NS, 390 * NS])
    assert edges.phase_gaps(TIME, first, second, 0.6) == pytest.approx([12 * NS, 30 * NS], abs=0.01 * NS)
    assert edges.phase_gaps(TIME, second, first, 0.6) == pytest.approx([20 * NS], abs=0.01 * NS)


def test_phase_gaps_overlap_is_negative():
    first = pulses(TIME, [10 * NS, 100 * NS])
    second = pulses(TIME, [95 * NS, 180 * NS])
    assert edges.phase_gaps(TIME, first, second, 0.6) == pytest.approx([-5 * NS], abs=0.01 * NS)


def test_phase_gaps_none_found():
    with pytest.raises(MeasureError):
        edges.phase_gaps(TIME, np.zeros_like(TIME), np.zeros_like(TIME), 0.6)


def test_early_leads_own_level():
    late = pulses(TIME, [10 * NS, 100 * NS])
    early = pulses(TIME, [10 * NS, 98 * NS], slope=1 * NS)
    # early crosses 0.3 V 0.25 ns after its mid-point, late crosses 1.1 V 0.042 ns before
    lead = edges.early_leads(TIME, early, late, 1.1, early_level=0.3)
    assert lead == pytest.approx([1.708 * NS], abs=0.005 * NS)


def test_early_leads_both_signs():
    late = pulses(TIME, [10 * NS, 100 * NS, 200 * NS, 300 * NS])
    early = pulses(TIME, [10 * NS, 98 * NS, 200 * NS, 303 * NS])
    assert edges.early_leads(TIME, early, late, 0.6) == pytest.approx([2 * NS, -3 * NS], abs=0.01 * NS)


def test_break_before_make_takes_smallest():
    one = pulses(TIME, [10 * NS, 100 * NS, 250 * NS, 350 * NS])
    two = pulses(TIME, [105 * NS, 247 * NS])
    assert edges.break_before_make(TIME, {"one": one, "two": two}, 0.6) == pytest.approx(3 * NS, abs=0.01 * NS)
    assert edges.break_before_make(TIME, {"two": two, "one": one}, 0.6) == pytest.approx(3 * NS, abs=0.01 * NS)


def test_break_before_make_overlap():
    one = pulses(TIME, [10 * NS, 100 * NS])
    two = pulses(TIME, [96 * NS, 300 * NS])
    assert edges.break_before_make(TIME, {"one": one, "two": two}, 0.6) == pytest.approx(-4 * NS, abs=0.01 * NS)


def test_bank_errors_order_and_count():
    phase = pulses(TIME, [10 * NS, 50 * NS, 110 * NS, 150 * NS, 210 * NS, 250 * NS, 310 * NS, 350 * NS])
    first = pulses(TIME, [60 * NS, 155 * NS])
    second = pulses(TIME, [160 * NS, 255 * NS])
    third = pulses(TIME, [260 * NS, 380 * NS])
    lines = {"a": first, "b": second, "c": third}
    assert edges.bank_errors(TIME, lines, {"p1": phase}, 0.6, ["a", "b", "c"]) == 0
    assert edges.bank_errors(TIME, lines, {"p1": phase}, 0.6, ["a", "c", "b"]) == 2
    lines["b"] = np.zeros_like(TIME)
    assert edges.bank_errors(TIME, lines, {"p1": phase}, 0.6, ["a", "b", "c"]) == 2


def test_edges_inside_phase():
    phase = pulses(TIME, [50 * NS, 150 * NS])
    line = pulses(TIME, [20 * NS, 120 * NS])
    assert edges.edges_inside(TIME, {"line": line}, {"phase": phase}, 0.6) == 1
    quiet = pulses(TIME, [20 * NS, 160 * NS])
    assert edges.edges_inside(TIME, {"line": quiet}, {"phase": phase}, 0.6) == 0


def test_pulse_widths():
    wave = pulses(TIME, [10 * NS, 40 * NS, 100 * NS, 190 * NS, 300 * NS])
    assert edges.pulse_widths(TIME, wave, 0.6) == pytest.approx([30 * NS, 90 * NS], abs=0.01 * NS)
    with pytest.raises(MeasureError):
        edges.pulse_widths(TIME, np.zeros_like(TIME), 0.6)


# ---------------------------------------------------------------- levels

def test_settle_exponential():
    time = np.linspace(0, 100e-6, 100001)
    tau = 2e-6
    start = 10e-6
    current = 5e-6 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    expected = tau * np.log(20)
    assert edges.settle_time(time, current, start) == pytest.approx(expected, rel=0.01)


def test_settle_late_excursion():
    time = np.linspace(0, 100e-6, 100001)
    current = np.full_like(time, 5e-6)
    current[(time > 30e-6) & (time < 31e-6)] = 4e-6
    assert edges.settle_time(time, current, 10e-6) == pytest.approx(21e-6, abs=0.01e-6)


def test_settle_already_there():
    time = np.linspace(0, 100e-6, 1001)
    current = np.full_like(time, 5e-6)
    assert edges.settle_time(time, current, 10e-6) == 0.0


def test_settle_still_moving():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        edges.settle_time(time, time * 1e-1, 10e-6)


def test_settle_zero_final_and_bad_start():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        edges.settle_time(time, np.zeros_like(time), 10e-6)
    with pytest.raises(MeasureError):
        edges.settle_time(time, np.ones_like(time), 200e-6)


def test_mean_between():
    time = np.linspace(0, 1, 101)
    assert edges.mean_between(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        edges.mean_between(time, time, 0.5, 1.5)


# ---------------------------------------------------------------- benches

def startup_waves(time):
    us = 1e-6
    vdd10 = np.clip(time / (10 * us), 0, 1) * 1.2
    vdd100 = np.clip(time / (100 * us), 0, 1) * 1.2
    enable = np.where((time > 20 * us) & (time < 40 * us), 0.0, 1.2)
    ib10 = 5e-6 * (1 - np.exp(-time / (3 * us)))
    ib100 = 5e-6 * np.clip(time / (60 * us), 0, 1)
    after = np.clip(time - 40 * us, 0, None)
    ib_toggle = np.where(enable > 0, 5e-6 * (1 - np.exp(-after / (1 * us))), 0.0)
    ib_toggle[time < 20 * us] = 5e-6
    ok10 = np.where(time > 8 * us, vdd10, 0.0)
    ok100 = np.where(time > 50 * us, vdd100, 0.0)
    ok_toggle = np.where((enable > 0) & ((time < 20 * us) | (time > 42 * us)), 1.2, 0.0)
    supply = np.where(enable > 0, -25e-6, -5e-9)
    return [ib10, ib100, ib_toggle, vdd10, vdd100, enable, ok10, ok100, ok_toggle,
            supply, np.full_like(time, 0.35), np.full_like(time, 0.6)]


def test_startup_figures(tmp_path):
    time = np.linspace(0, 130e-6, 13001)
    path = tmp_path / "startup.txt"
    write_wrdata(path, time, startup_waves(time))
    figures = edges.startup(str(path))
    settle = [value for name, value in figures if name == "settle_us"]
    assert settle[0] == pytest.approx(0.0, abs=0.02)
    assert settle[1] == pytest.approx(0.0, abs=0.02)
    assert settle[2] == pytest.approx(np.log(20), rel=0.02)
    fractions = [value for name, value in figures if name == "ok_fraction"]
    assert fractions[0] == pytest.approx(1 - np.exp(-8 / 3), abs=0.002)
    assert fractions[1] == pytest.approx(50 / 60, abs=0.002)
    values = dict(figures)
    assert values["i_off_na"] == pytest.approx(5.0, rel=0.01)
    assert values["i_on_ua"] == pytest.approx(25.0, rel=0.01)


def test_startup_slow_ramp_counts_from_ramp_end(tmp_path):
    time = np.linspace(0, 130e-6, 13001)
    waves = startup_waves(time)
    waves[0] = 5e-6 * np.clip((time - 5e-6) / 10e-6, 0, 1)
    path = tmp_path / "startup.txt"
    write_wrdata(path, time, waves)
    settle = [value for name, value in edges.startup(str(path)) if name == "settle_us"]
    assert settle[0] == pytest.approx(4.5, abs=0.02)


def test_startup_enabled_current(tmp_path):
    time = np.linspace(0, 130e-6, 13001)
    waves = startup_waves(time)
    waves[2] = np.where(time < 20e-6, 4.8e-6, waves[2] * 0.95)
    waves[0] = waves[0] * 0.95
    waves[1] = waves[1] * 1.05
    path = tmp_path / "startup.txt"
    write_wrdata(path, time, waves)
    values = dict(edges.startup(str(path)))
    assert values["ib_enabled_ua"] == pytest.approx(4.8, rel=0.001)


def run_startup(tmp_path, waves):
    time = np.linspace(0, 130e-6, 13001)
    path = tmp_path / "startup.txt"
    write_wrdata(path, time, waves)
    return edges.startup(str(path))


def test_startup_dead_bias_fails(tmp_path):
    time = np.linspace(0, 130e-6, 13001)
    waves = startup_waves(time)
    for index in (0, 1, 2):
        waves[index] = np.full_like(time, 2e-12)
    for index in (6, 7, 8):
        waves[index] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="enabled bias current"):
        run_startup(tmp_path, waves)


def test_startup_one_dead_case_fails(tmp_path):
    time = np.linspace(0, 130e-6, 13001)
    for index in (0, 1):
        waves = startup_waves(time)
        waves[index] = np.full_like(time, 2e-12)
        with pytest.raises(MeasureError, match="final current"):
            run_startup(tmp_path, waves)


def test_startup_no_restart_after_toggle_fails(tmp_path):
    time = np.linspace(0, 130e-6, 13001)
    waves = startup_waves(time)
    waves[2] = np.where(time < 20e-6, 5e-6, 2e-12)
    with pytest.raises(MeasureError, match="final current of toggle"):
        run_startup(tmp_path, waves)


@pytest.mark.parametrize("factor, fails", [(0.88, True), (0.92, False), (1.08, False), (1.12, True)])
def test_startup_final_current_window(tmp_path, factor, fails):
    time = np.linspace(0, 130e-6, 13001)
    waves = startup_waves(time)
    waves[1] = waves[1] * factor
    if fails:
        with pytest.raises(MeasureError, match="final current of ramp100"):
            run_startup(tmp_path, waves)
    else:
        run_startup(tmp_path, waves)


@pytest.mark.parametrize("index", [6, 7, 8])
def test_startup_bias_ok_below_level_fails(tmp_path, index):
    time = np.linspace(0, 130e-6, 13001)
    waves = startup_waves(time)
    waves[index] = waves[index] * 0.75
    with pytest.raises(MeasureError, match="bias_ok"):
        run_startup(tmp_path, waves)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main(["edges.py", "startup"]) == 1
    assert edges.main(["edges.py", "phases"]) == 1
    assert edges.main(["edges.py", "nothing"]) == 2


def phases_values(tmp_path, held_until, early_fall=309 * NS, early_rise=120 * NS):
    """Figures of a three-clock phase train, lines held high until held_until."""
    time = np.linspace(0, 820 * NS, 82001)
    starts = 200 * NS * np.arange(4)

    def train(rise, fall):
        return pulses(time, sorted([at + rise for at in starts] + [at + fall for at in starts]))

    p1, p2 = train(20 * NS, 110 * NS), train(122 * NS, 205 * NS)
    p1e, p2e = train(20 * NS, 108 * NS), train(122 * NS, 202 * NS)
    lines = [pulses(time, [118 * NS + 200 * NS * k, 313 * NS + 200 * NS * k]) for k in range(4)]
    held = 1.2 * (time < held_until)
    p1, p1e = np.maximum(p1, held), np.maximum(p1e, held)
    early = [pulses(time, [early_rise + 200 * NS * k, early_fall + 200 * NS * k]) for k in range(4)]
    lines[0], lines[1] = np.maximum(lines[0], held), np.maximum(lines[1], held)
    early[0], early[1] = np.maximum(early[0], held), np.maximum(early[1], held)
    columns = {
        "vdd": np.full_like(time, 1.2), "en": pulses(time, [5 * NS]),
        "gclk": train(20 * NS, 120 * NS), "p1": p1, "p1b": 1.2 - p1, "p2": p2, "p2b": 1.2 - p2,
        "p1e": p1e, "p2e": p2e, "a0": lines[0], "a0b": 1.2 - lines[0], "a1": lines[2],
        "a1b": 1.2 - lines[2], "b0": lines[1], "b0b": 1.2 - lines[1], "b1": lines[3],
        "b1b": 1.2 - lines[3], "a0e": early[0], "a1e": early[2], "b0e": early[1], "b1e": early[3],
        "ckc": train(22.5 * NS, 108.1 * NS), "i_dut": np.full_like(time, -5e-6)}
    path = tmp_path / "phases.txt"
    write_wrdata(path, time, [columns[name] for name in edges.PHASES])
    return dict(edges.phases(str(path), cycles=3))


def test_phases_figures(tmp_path):
    # p1, p1e, a0 and b0 are held high until enable
    values = phases_values(tmp_path, 5 * NS)
    assert values["gap_min_ns"] == pytest.approx(12, abs=0.02)
    assert values["gap_max_ns"] == pytest.approx(15, abs=0.02)
    assert values["early_ns"] == pytest.approx(2, abs=0.02)
    assert values["bank_gap_ns"] == pytest.approx(5, abs=0.02)
    assert values["bank_lead_ns"] == pytest.approx(4, abs=0.02)
    assert values["bank_edges_in_phase"] == 0
    assert values["bank_state_errors"] == 0
    assert values["ckc_delay_ns"] == pytest.approx(2.5, abs=0.02)
    assert values["ckc_lead_ns"] == pytest.approx(1.9, abs=0.02)
    assert values["i_phase_ua"] == pytest.approx(5, rel=0.001)
    assert values["i_idle_na"] == pytest.approx(5000, rel=0.001)
    assert values["min_pulse_ns"] == pytest.approx(83, abs=0.02)
    assert values["idle_state_errors"] == 0
    # early line below 0.3 V at 309.025 ns, bank line below 1.1 V at 312.958 ns
    assert values["vg_lead_ns"] == pytest.approx(3.93, abs=0.02)
    assert values["vg_after_p1e_ns"] == pytest.approx(1, abs=0.02)
    assert values["vg_rise_lead_ns"] == pytest.approx(2, abs=0.02)
    assert values["vg_state_errors"] == 0


def test_phases_power_down_all_low_counts(tmp_path):
    values = phases_values(tmp_path, 0)
    # p1, p1b, p1e, a0, a0b, b0, b0b, a0e and b0e in the wrong state
    assert values["idle_state_errors"] == 9


def test_phases_late_early_line_is_negative(tmp_path):
    # early lines fall 1 ns after their bank lines and 6 ns after p1e
    values = phases_values(tmp_path, 5 * NS, early_fall=314 * NS)
    assert values["vg_lead_ns"] == pytest.approx(-1.07, abs=0.02)
    assert values["vg_after_p1e_ns"] == pytest.approx(6, abs=0.02)


def test_phases_early_line_before_p1e_is_negative(tmp_path):
    values = phases_values(tmp_path, 5 * NS, early_fall=306 * NS)
    assert values["vg_after_p1e_ns"] == pytest.approx(-2, abs=0.02)


def test_phases_early_line_after_p2_is_negative(tmp_path):
    values = phases_values(tmp_path, 5 * NS, early_rise=125 * NS)
    assert values["vg_rise_lead_ns"] == pytest.approx(-3, abs=0.02)
