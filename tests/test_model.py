"""Tests of the loop model's measurement code"""

import numpy as np
import pytest

from ringinject import model, spice


def test_tone_amplitude_is_read_back():
    print("two tones of known size and phase on a mean and a trend")
    index = np.arange(1024)
    values = 3.0 + 0.01 * index + 2.0 * np.cos(2 * np.pi * 10 / 1024 * index + 0.5) \
        + 0.5 * np.sin(2 * np.pi * 30 / 1024 * index)
    found = model.tone_amplitudes(values, [10 / 1024, 30 / 1024])
    assert abs(found[0]) == pytest.approx(2.0, rel=1e-6)
    assert np.angle(found[0]) == pytest.approx(0.5, abs=1e-6)
    assert abs(found[1]) == pytest.approx(0.5, rel=1e-6)


def test_tone_amplitude_rejects_garbled_series():
    print("NaN, too few samples and a tone beyond half a cycle must fail")
    with pytest.raises(ValueError):
        model.tone_amplitudes([1.0, np.nan] * 20, [0.1])
    with pytest.raises(ValueError):
        model.tone_amplitudes([1.0, 2.0, 3.0], [0.1])
    with pytest.raises(ValueError):
        model.tone_amplitudes(np.ones(100), [0.6])


def test_loop_equations_match_the_plan():
    print("the z-domain check of the plan: 3.1 MHz at b 0.50, g 0.032 and 5.7 MHz at b 0.40, g 0.040")
    assert model.loop_bandwidth_hz(0.50, 0.032, latency=1) / 1e6 == pytest.approx(3.07, abs=0.05)
    assert model.loop_bandwidth_hz(0.40, 0.040, latency=1) / 1e6 == pytest.approx(5.74, abs=0.05)
    frequencies = np.linspace(1e6, 20e6, 400)
    _, jitter = model.loop_equations(0.40, 0.040, frequencies, latency=1)
    assert model.peaking_db(np.abs(jitter)) == pytest.approx(0.89, abs=0.05)


def test_a_cycle_more_latency_widens_and_peaks_the_loop():
    print("the RTL's one cycle of latency against one cycle more, at b 0.45, g 0.036")
    assert model.FTL_LATENCY == 1
    one = model.loop_bandwidth_hz(0.45, 0.036)
    two = model.loop_bandwidth_hz(0.45, 0.036, latency=2)
    assert one / 1e6 == pytest.approx(4.13, abs=0.05)
    assert two / 1e6 == pytest.approx(4.73, abs=0.05)


def simulated_loop(b, g, cycles=1400, start=100, latency=model.FTL_LATENCY):
    """The loop equations run cycle by cycle under reference tones, as the ring-side stimulus"""
    tones = [(m * model.FREF / 1024, 1.0 / (2 * np.sin(np.pi * m / 1024)), 0.0)
             for m in (6, 10, 14, 18, 24, 32)]
    index = np.arange(cycles)
    reference = np.zeros(cycles)
    for frequency, amplitude, _ in tones:
        reference += np.where(index >= start, amplitude * np.sin(
            2 * np.pi * frequency * (index - start) / model.FREF), 0.0)
    error = np.zeros(cycles)
    slip = np.zeros(cycles)
    for k in range(latency + 1, cycles):
        error[k] = (1 - b) * error[k - 1] + slip[k] - (reference[k] - reference[k - 1])
        if k + 1 < cycles:
            slip[k + 1] = slip[k] - g * error[k - latency]
    ps_per_code = 1.4
    table = {"ndiv": 16, "cycle": index, "coarse": np.zeros(cycles), "fine": slip / ps_per_code,
             "reference_ps": reference, "phase": 16 * index - (1 - b) * error / 250.0}
    fits = {"period_coefficients": [250.0, 0.0, 0.0, ps_per_code / 16, 0.0, 0.0]}
    return table, fits, np.array([tone[0] for tone in tones])


def test_transfer_measurement_recovers_the_loop_equations():
    print("tones through the loop equations give back H, the jitter transfer and g")
    b, g = 0.45, 0.036
    table, fits, frequencies = simulated_loop(b, g)
    gains = model.ftl_transfer(table, fits, frequencies, 300, "fine")
    jitter = model.jitter_transfer(table, frequencies, 300)
    expected, expected_jitter = model.loop_equations(b, g, frequencies)
    assert gains == pytest.approx(np.abs(expected), rel=0.01)
    assert jitter == pytest.approx(np.abs(expected_jitter), rel=0.01)
    assert model.fit_loop_gain(b, frequencies, gains) == pytest.approx(g, rel=0.02)


def test_a_loop_of_twice_the_gain_is_told_apart():
    print("g doubled must read about twice the fitted gain and a wider bandwidth")
    table, fits, frequencies = simulated_loop(0.45, 0.072)
    gains = model.ftl_transfer(table, fits, frequencies, 300, "fine")
    fitted = model.fit_loop_gain(0.45, frequencies, gains)
    assert fitted == pytest.approx(0.072, rel=0.02)
    assert model.loop_bandwidth_hz(0.45, fitted) > 1.6 * model.loop_bandwidth_hz(0.45, 0.036)


def test_bandwidth_crossing_and_peaking_in_both_orders():
    print("a gain falling through -3 dB between two tones, and the larger of two unequal peaks")
    tones = np.array([1e6, 2e6, 4e6, 8e6])
    gains = np.array([1.0, 0.9, 0.5, 0.3])
    found = model.bandwidth_hz(tones, gains)
    assert 2e6 < found < 4e6
    assert model.peaking_db([1.2, 1.1]) == pytest.approx(20 * np.log10(1.2))
    assert model.peaking_db([1.1, 1.2]) == pytest.approx(20 * np.log10(1.2))
    with pytest.raises(ValueError):
        model.bandwidth_hz(tones, [1.0, 0.9, 0.8, 0.75])
    with pytest.raises(ValueError):
        model.bandwidth_hz(tones[::-1], gains)


def test_advance_fit_reproduces_a_known_curve():
    print("the oscillator's pulse fitted to a curve it can make gives that curve back")
    parameters = (1.2, 5.0, -6.0)
    errors = np.array([-12.0, -8.0, -4.5, -1.5, 2.0, 8.0, 20.0])
    advances = model.pulse_flow(parameters, errors, 80.0)
    found, misses = model.fit_advance(errors, advances, 80.0)
    assert np.max(np.abs(misses)) < 0.01
    setpoint, strength = model.setpoint_from_fit(found, 80.0)
    assert model.pulse_flow(found, [setpoint], 80.0)[0] == pytest.approx(model.ADVANCE_TARGET_PS,
                                                                         abs=0.01)
    assert 0.2 < strength < 0.8
    with pytest.raises(ValueError):
        model.fit_advance(errors[:3], advances[:3], 80.0)


def test_slow_ring_advance_is_larger():
    print("a pulse on a slow ring (positive e) advances it more than on a fast one")
    advances = model.pulse_flow((1.2, 5.0, -6.0), [-5.0, 5.0], 80.0)
    assert advances[1] > advances[0] > 0


def test_log_reading_and_garbled_lines(tmp_path):
    print("the logic's log with u and d is read; a garbled line and a missing file fail")
    header = "time_ps state t k r2 f c locked count u d\n"
    path = tmp_path / "ctrl_log.txt"
    path.write_text(header + "1000 LOCKED 00000011 2 1 37 18 1 1 5 16\n")
    rows = model.read_log(path)
    assert rows[0]["k"] == 2 and rows[0]["u"] == 5 and rows[0]["d"] == 16
    path.write_text(header + "1000 LOCKED 0000x011 2 1 37 18 1 1 5 16\n")
    with pytest.raises(spice.SimulationError):
        model.read_log(path)
    path.write_text(header + "1000 LOCKED 00000011 2 1 37\n")
    with pytest.raises(spice.SimulationError):
        model.read_log(path)
    with pytest.raises(spice.SimulationError):
        model.read_log(tmp_path / "missing.txt")
    ftl = tmp_path / "ftl_log.txt"
    ftl.write_text("time_ps integrator ki_mantissa ki_shift\n1000 2424832 22 8\n")
    assert model.read_ftl_log(ftl)[1000] == (37.0, 22, 8)
    ftl.write_text("time_ps integrator ki_mantissa ki_shift\n1000 abc 22 8\n")
    with pytest.raises(spice.SimulationError):
        model.read_ftl_log(ftl)


def dithered_readings(lsb_ps, count=2048, seed=3):
    """e spread about a 1|2 boundary at 0 ps, read through an 8-step dither of 7/8 LSB"""
    generator = np.random.default_rng(seed)
    error = generator.normal(0.0, 1.0, count)
    dither = np.arange(count) % 8
    code = np.floor((error + lsb_ps * dither / 8 - lsb_ps * 3.5 / 8) / lsb_ps) + 2
    return {"cycle": np.arange(count), "e_ps": error, "code": code}


def test_tdc_gain_reads_one_over_the_lsb():
    for lsb in (3.3, 6.6):
        slope = model.tdc_gain_per_ps(dithered_readings(lsb), start=0)
        assert slope == pytest.approx(1 / lsb, rel=0.06)


def test_tdc_gain_refuses_a_reversed_or_thin_input():
    table = dithered_readings(3.3)
    reversed_table = dict(table, code=-table["code"])
    with pytest.raises(ValueError, match="falls"):
        model.tdc_gain_per_ps(reversed_table, start=0)
    with pytest.raises(ValueError, match="too few"):
        model.tdc_gain_per_ps(table, start=2000)
    flat = dict(table, e_ps=np.zeros(2048))
    with pytest.raises(ValueError, match="spread"):
        model.tdc_gain_per_ps(flat, start=0)
    broken = dict(table, e_ps=np.where(table["cycle"] == 5, np.nan, table["e_ps"]))
    with pytest.raises(ValueError, match="NaN"):
        model.tdc_gain_per_ps(broken, start=0)


def test_steps_add_up_in_one_delay_wave():
    print("a 6 ps phase step at cycle 3 and a 2 ps a cycle frequency step at cycle 5, together")
    fits = {"pulse_delay_ps": 30.0}
    scenario = {"stimulus": [{"kind": "phase_step", "cycle": 3, "size_ps": 6.0},
                             {"kind": "frequency_step", "cycle": 5, "size_ps": 2.0}]}
    pulses, offsets, parts = model.stimulus_waves(fits, scenario, 10)
    assert offsets[2] == 0.0 and offsets[3] == 6.0 and offsets[5] == 6.0
    assert offsets[7] == pytest.approx(6.0 + 2 * 2.0)
    points = [float(word[:-1]) if word.endswith("p") else float(word)
              for word in parts["delay_source"].split("PWL(")[1].rstrip(")").replace("\n+", " ").split()]
    times, values = np.array(points[0::2]), np.array(points[1::2])
    # the delay wave is minus the offset: -6 ps after the phase step, a further -2 ps a cycle later
    assert np.interp(pulses[4], times, values) == pytest.approx(-6.0)
    assert np.interp(pulses[8], times, values) == pytest.approx(-6.0 - 3 * 2.0)
    # the same steps in the other order give the same wave
    swapped = {"stimulus": scenario["stimulus"][::-1]}
    assert model.stimulus_waves(fits, swapped, 10)[2] == parts


def test_detune_holds_from_the_start_and_adds_a_fine_step():
    print("a constant detune of 0.5 ps, with a fine step of one code on top")
    fits = {"pulse_delay_ps": 30.0, "coarse": 10, "fine": 40.0,
            "period_coefficients": [250.0, 0.0, 0.0, 0.1, 0.0, 0.0]}
    shift = model.period_ps(fits, 10, 41.0) - model.period_ps(fits, 10, 40.0)
    assert shift > 0
    pulses, _, parts = model.stimulus_waves(fits, {"detune_ps": 0.5, "stimulus": {
        "kind": "fine_step", "cycle": 4, "codes": 1}}, 8)
    points = [float(word[:-1]) if word.endswith("p") else float(word)
              for word in parts["detune_wave"].replace("\n+", " ").split()]
    times, values = np.array(points[0::2]), np.array(points[1::2])
    assert np.interp(0.0, times, values) == pytest.approx(0.5)
    assert np.interp(pulses[6], times, values) == pytest.approx(0.5 + shift, rel=1e-5)


def test_stimuli_that_cannot_run_are_refused():
    print("a modulation with a step, an unknown kind and a garbled stimulus must fail")
    fits = {"pulse_delay_ps": 30.0}
    tones = {"kind": "modulation", "cycle": 2, "tones": [(1e6, 1.0, 0.0)]}
    with pytest.raises(ValueError):
        model.stimulus_waves(fits, {"stimulus": [tones, {"kind": "phase_step", "cycle": 3,
                                                         "size_ps": 1.0}]}, 10)
    with pytest.raises(ValueError):
        model.stimulus_waves(fits, {"stimulus": {"kind": "nudge", "cycle": 3}}, 10)
    with pytest.raises(ValueError):
        model.stimulus_waves(fits, {"stimulus": "phase_step"}, 10)
