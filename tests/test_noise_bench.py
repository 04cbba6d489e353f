"""Tests of the noise bench's measurement code"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from ringinject import model, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

PERIOD = 250e-12
CHARGE = 0.2e-15


def kicked_ring(isf, charge=CHARGE, count=30, bump=0.0):
    """Edges of a five-stage reference ring and of the same ring kicked with charge at each kick centre

    Every edge after a kick moves by isf(phase) * charge. bump adds a decaying error to the
    edges in the first period after each kick, which the settling window must skip.
    """
    reference = np.arange(1, 1200) * PERIOD / 10
    kicks = noise.kick_centres(2 * PERIOD + noise.KICK_SPACING * PERIOD, PERIOD, count)
    falls = reference[9::10]
    phases = noise.phases_of(kicks, falls)
    kicked = reference.copy()
    for kick, phase in zip(kicks, phases):
        after = reference > kick
        kicked[after] += isf(phase) * charge
        near = after & (reference < kick + PERIOD)
        kicked[near] += bump * np.exp(-(reference[near] - kick) / (0.2 * PERIOD))
    return reference, kicked, kicks, falls, phases


def sine_isf(phase):
    return 2.5e3 * np.sin(2 * np.pi * phase)


def test_isf_of_a_sine_is_read_back():
    print("a ring whose ISF is a sine of 2.5 ps/fC, kicked 30 times over a period")
    reference, kicked, kicks, falls, phases = kicked_ring(sine_isf, bump=5e-12)
    times, offsets = noise.edge_offsets(kicked, reference, PERIOD)
    shifts, spread = noise.kick_shifts(times, offsets, kicks, PERIOD)
    found = shifts / CHARGE
    assert found == pytest.approx(sine_isf(phases), abs=1e-6)
    assert spread < 1e-18
    assert np.sqrt(np.mean(found ** 2)) == pytest.approx(2.5e3 / np.sqrt(2), rel=0.01)

    # a kick charge twice the one applied halves the ISF, and a delay reads positive
    assert not np.allclose(shifts / (2 * CHARGE), sine_isf(phases), atol=100.0)
    late = np.argmin(np.abs(phases - 0.25))
    assert found[late] > 2.4e3


def test_isf_reading_rejects_garbled_edges():
    print("edges that do not pair, NaN and a jump over a quarter period must fail")
    reference, kicked, kicks, _, _ = kicked_ring(sine_isf)
    with pytest.raises(ValueError):
        noise.edge_offsets(kicked[:-3], reference, PERIOD)
    broken = kicked.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        noise.edge_offsets(broken, reference, PERIOD)
    jumped = kicked.copy()
    jumped[500:] += PERIOD / 3
    with pytest.raises(ValueError):
        noise.edge_offsets(jumped, reference, PERIOD)

    # too few edges after the last kick, and kicks inside one settling window
    times, offsets = noise.edge_offsets(kicked, reference, PERIOD)
    keep = times < kicks[-1] + PERIOD
    with pytest.raises(ValueError):
        noise.kick_shifts(times[keep], offsets[keep], kicks, PERIOD)
    with pytest.raises(ValueError):
        noise.kick_shifts(times, offsets, np.array([kicks[0], kicks[0] + PERIOD]), PERIOD)


def test_phases_and_lags():
    print("instants and node falls placed against the reference falls")
    falls = np.arange(20) * PERIOD
    assert noise.phases_of([3.25 * PERIOD, 7.9 * PERIOD], falls) == pytest.approx([0.25, 0.9])
    with pytest.raises(ValueError):
        noise.phases_of([-0.1 * PERIOD], falls)
    lags = noise.node_lags(falls, [falls, falls + 0.6 * PERIOD, falls + 0.2 * PERIOD,
                                   falls - 0.2 * PERIOD])
    assert lags == pytest.approx([0.0, 0.6, 0.2, 0.8], abs=1e-9)


def test_periodic_interpolation_wraps():
    print("a triangle over phase, read between its last and first points")
    phases = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    values = np.array([1.0, 3.0, 5.0, 3.0, 2.0])
    assert noise.periodic_interp(phases, values, [0.0, 0.95, 0.4, 1.3]) == pytest.approx(
        [1.5, 1.75, 4.0, 3.0])
    with pytest.raises(ValueError):
        noise.periodic_interp([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], [0.2])


def transfer_case(instants=40):
    """Two devices: one whose transfer changes sign over the cycle, one with a fixed negative
    transfer; the b transfer of each keeps one sign"""
    phase = np.arange(instants) / instants
    transfer_a = np.stack([np.sin(2 * np.pi * phase) + 0.3, np.full(instants, -0.5)], axis=1)
    transfer_b = np.stack([np.full(instants, 1.5), np.full(instants, 0.8)], axis=1)
    flicker = np.array([2.0, 1.0])
    white = np.array([3.0, 4.0])
    return transfer_a, transfer_b, flicker, white


def test_flicker_adds_up_with_its_sign():
    print("signed flicker transfers, recovered from three squared outputs")
    transfer_a, transfer_b, flicker, white = transfer_case()
    weight = 2.0
    a = transfer_a ** 2 * flicker
    b = transfer_b ** 2 * flicker
    c = (transfer_a + weight * transfer_b) ** 2 * flicker
    white_found, flicker_found = noise.cycle_average(transfer_a ** 2 * white, a, b, c, weight)
    assert flicker_found == pytest.approx([0.3 ** 2 * 2.0, 0.5 ** 2 * 1.0], rel=1e-9)
    assert white_found == pytest.approx([(0.5 + 0.3 ** 2) * 3.0, 0.25 * 4.0], rel=1e-9)

    # dropping the sign would give far more flicker on the first device
    unsigned = np.sqrt(a).mean(axis=0) ** 2
    assert unsigned[0] > 4 * flicker_found[0]

    # a b transfer of the other sign gives the same answer
    c_swapped = (transfer_a - weight * transfer_b) ** 2 * flicker
    _, swapped = noise.cycle_average(transfer_a ** 2 * white, a, b, c_swapped, -weight)
    assert swapped == pytest.approx(flicker_found, rel=1e-9)


def test_cycle_average_rejects_garbled_input():
    print("shapes that differ, NaN and a negative density must fail")
    transfer_a, transfer_b, flicker, white = transfer_case()
    a = transfer_a ** 2 * flicker
    with pytest.raises(ValueError):
        noise.cycle_average(a, a, a[:-1], a, 1.0)
    broken = a.copy()
    broken[3, 1] = np.nan
    with pytest.raises(ValueError):
        noise.cycle_average(a, broken, a, a, 1.0)
    with pytest.raises(ValueError):
        noise.cycle_average(a, -a, a, a, 1.0)


def test_flat_noise_through_a_high_pass():
    print("a flat PSD through a first-order high pass at 1 MHz, 10 kHz to 100 MHz")
    level, corner = 1e-30, 1e6
    frequency = np.geomspace(1e4, 1e8, 20001)
    psd = level * frequency ** 2 / (frequency ** 2 + corner ** 2)
    expected = level * ((1e8 - 1e4) - corner * (np.arctan(1e8 / corner) - np.arctan(1e4 / corner)))
    found = noise.integrated_rms(frequency, psd)
    assert found == pytest.approx(np.sqrt(expected), rel=1e-5)
    assert noise.integrated_rms(frequency, 2 * psd) == pytest.approx(np.sqrt(2) * found, rel=1e-9)
    with pytest.raises(ValueError):
        noise.integrated_rms(frequency[frequency > 2e4], psd[frequency > 2e4])
    with pytest.raises(ValueError):
        noise.integrated_rms(frequency, -psd)
    with pytest.raises(ValueError):
        noise.integrated_rms(frequency[::-1], psd)


def test_phase_noise_of_a_white_rate():
    print("white timing rate of 1e-16 /Hz at 4 GHz: L(1 MHz) from the closed form")
    white = 1e-16
    expected = 10 * np.log10(white * 4e9 ** 2 / (2 * 1e6 ** 2))
    assert noise.phase_noise_dbc(noise.timing_psd(1e6, white, 0.0)) == pytest.approx(expected, abs=1e-9)
    assert noise.timing_psd(1e5, 0.0, 3e-10) == pytest.approx(3e-10 / 1e5 / (2 * np.pi * 1e5) ** 2)
    assert noise.sampled_psd(4.0, rate=250e6) == pytest.approx(8.0 / 250e6)


def simulated_output(b, g, cycles, slip=None, reading=None):
    """Output edge of the loop equations run cycle by cycle with a slip a cycle and a TDC
    reading error"""
    slip = np.zeros(cycles) if slip is None else slip
    reading = np.zeros(cycles) if reading is None else reading
    error = np.zeros(cycles)
    correction = 0.0
    lag = model.FTL_LATENCY + 1
    for k in range(1, cycles):
        if k >= lag:
            correction -= g * (error[k - lag] + reading[k - lag])
        error[k] = (1 - b) * error[k - 1] + correction + slip[k]
    return (1 - b) * error


def test_loop_transfers_match_the_loop_run_cycle_by_cycle():
    print("a slip tone and a TDC reading tone through the loop at b 0.46, g 0.032")
    b, g = 0.46, 0.032
    cycles, start = 3000, 1000
    for tone_hz in (2e6, 11e6):
        share = tone_hz / model.FREF
        tone = np.sin(2 * np.pi * share * np.arange(cycles))
        transfer = noise.loop_transfers(b, g, [tone_hz])
        for name, kwargs in (("slip", {"slip": tone}), ("reading", {"reading": tone})):
            output = simulated_output(b, g, cycles, **kwargs)[start:]
            amplitude = abs(model.tone_amplitudes(output, [share])[0])
            assert amplitude ** 2 == pytest.approx(transfer[name][0], rel=1e-3)


def locked_edges(rate_steps, b, g):
    """Every output edge of a ring locked by the loop equations, from the ring's own timing
    steps, [cycle, edge]: injection corrects the edge at each pulse, the FTL spreads its slip
    over the cycle"""
    cycles, ndiv = rate_steps.shape
    edges = np.zeros((cycles, ndiv))
    errors = np.zeros(cycles)
    timing, slip = 0.0, 0.0
    for k in range(cycles):
        errors[k] = timing
        if k >= model.FTL_LATENCY + 1:
            slip -= g * errors[k - model.FTL_LATENCY - 1]
        edges[k] = (1 - b) * timing + np.cumsum(rate_steps[k]) + slip * np.arange(1, ndiv + 1) / ndiv
        timing = edges[k, -1]
    return edges


def band_rms(series, rate, low, high):
    frequency, psd = signal.welch(series, fs=rate, nperseg=2 ** 17, detrend="linear")
    band = (frequency >= low) & (frequency <= high)
    return np.sqrt(np.trapezoid(psd[band], frequency[band]))


B, G, NDIV, CYCLES = 0.465, 0.0323, 16, 2 ** 15
EDGE_RATE = NDIV * model.FREF


def test_white_ring_noise_in_lock_matches_a_ring_run_edge_by_edge():
    print("a white-FM ring locked at b 0.465, g 0.032, every output edge, 32768 reference cycles")
    white = 2e-16
    generator = np.random.default_rng(7)
    steps = generator.normal(0.0, np.sqrt(white / 2 / EDGE_RATE), size=(CYCLES, NDIV))
    measured = band_rms(locked_edges(steps, B, G).reshape(-1), EDGE_RATE, 1e4, 1e8)
    grid = np.geomspace(1e4, 1e8, 2001)
    found = noise.integrated_rms(grid, noise.ring_output_psd(grid, white, 0.0, B, G))
    print(f"edge by edge {measured * 1e12:.3f} ps, from the PSD {found * 1e12:.3f} ps")
    assert found == pytest.approx(measured, rel=0.1)

    # the output after the pulse alone misses the accumulation between pulses
    _, jitter = model.loop_equations(B, G, grid)
    after_pulse = noise.integrated_rms(grid, noise.timing_psd(grid, white, 0.0) * np.abs(1 - jitter) ** 2)
    assert after_pulse < 0.8 * measured


def test_flicker_of_the_ring_frequency_is_taken_out_by_the_ftl():
    print("a ring whose frequency has 1/f noise, locked the same way, 100 kHz to 1 MHz")
    generator = np.random.default_rng(11)
    count = CYCLES * NDIV
    spectrum = np.fft.rfft(generator.normal(0.0, 1.0, count))
    frequency = np.fft.rfftfreq(count, 1 / EDGE_RATE)
    spectrum[1:] *= np.sqrt(frequency[1] / frequency[1:])
    spectrum[0] = 0.0
    scale = 1e-4
    rate = scale * np.fft.irfft(spectrum, count)
    flicker = 2 * scale ** 2 * frequency[1] / EDGE_RATE
    edges = locked_edges((rate / EDGE_RATE).reshape(CYCLES, NDIV), B, G)
    measured = band_rms(edges.reshape(-1), EDGE_RATE, 1e5, 1e6)
    grid = np.geomspace(1e5, 1e6, 2001)
    found = noise.integrated_rms(grid, noise.ring_output_psd(grid, 0.0, flicker, B, G), band=(1e5, 1e6))
    print(f"edge by edge {measured * 1e15:.3f} fs, from the PSD {found * 1e15:.3f} fs")
    assert found == pytest.approx(measured, rel=0.25)


def test_dither_spread():
    print("8 start delays over 7/8 of an LSB of 4 ps")
    assert noise.dither_variance(4e-12) == pytest.approx((0.5e-12) ** 2 * 63 / 12, rel=1e-9, abs=0)
    assert noise.dither_variance(4e-12) != pytest.approx((4e-12) ** 2 / 12 * 2, rel=0.1, abs=0)


def test_noise_plots_must_hold_every_device():
    print("a plot without flicker vectors, or a device without its total, must fail")
    frequency = np.array([1e4, 1e6])
    with pytest.raises(spice.SimulationError):
        noise.device_densities({"frequency": frequency, "onoise_spectrum": frequency})
    with pytest.raises(spice.SimulationError):
        noise.device_densities({"frequency": frequency, "onoise_n.xa.n1_1overf": frequency})
    names, total, flicker = noise.device_densities(
        {"frequency": frequency, "onoise_n.xa.n1": 2 * frequency, "onoise_n.xa.n1_1overf": frequency})
    assert names == ["n.xa.n1"]
    assert total[0] == pytest.approx(2 * frequency)


def test_missing_noise_run_fails(tmp_path):
    print("a run folder without the noise plots must fail")
    with pytest.raises(spice.SimulationError):
        noise.read_noise(tmp_path, 2, 4e9)


def test_device_groups():
    print("ring devices named by their place in the DCO")
    assert noise.group_of("n.xdco.xstage3.n2") == "ring NMOS"
    assert noise.group_of("n.xdco.xstage5.n1") == "ring PMOS"
    assert noise.group_of("n.xdco.xheader.n3") == "header"
    assert noise.group_of("n.xdco.xstage1.n10") == "loads and coarse bank"
    assert noise.group_of("n.xdco.xstage1.n4") == "loads and coarse bank"
    assert noise.group_of("n.xdco.xfine.n7") == "fine bank"
    assert noise.group_of("n.nwin_n_p") == "other"
