# ------------------------------------------------------------------------------
# test_noise.py    integration, transfers and parsing of the jitter estimate
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.noise import (NoiseError, coherent, cyclostationary, device_spectra, edge_density, fourier_fit,
                         frequency_to_phase, gate_gains, gated_weight, group_of, integrate, jitter,
                         kick_response, lock_band, noise_deck, offsets, output_spectrum, ratio_of, read_densities,
                         read_raw, slews, strip_kind, transfers, write_densities)


F_REF = 320e6
N     = 31
FC    = 5e6


def first_order(f):
    return N / (1 + 1j * np.asarray(f, dtype=float) / FC)


def textbook_loop(fc=6.3e6, fz=1.36e6, fp=45e6, ratio=31):
    """Type-II closed loop H(f), H(0) = ratio, with unity open-loop gain at fc."""
    def open_loop(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s / (2 * np.pi * fz)) / (s ** 2 * (1 + s / (2 * np.pi * fp)))

    scale = 1 / abs(open_loop(fc))

    def closed_loop(f):
        g = scale * open_loop(np.maximum(np.asarray(f, dtype=float), 1e-3))
        return ratio * g / (1 + g)

    return closed_loop


def arctan_span(low=1e4, high=1e8, corner=FC):
    return np.arctan(high / corner) - np.arctan(low / corner)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_integral_of_a_power_law():
    f = offsets()
    assert integrate(f, 1 / f ** 2) == pytest.approx(1 / 1e4 - 1 / 1e8, rel=1e-4)
    assert integrate(f, np.full_like(f, 3.0)) == pytest.approx(3.0 * (1e8 - 1e4), rel=1e-4)


def test_jitter_scales_as_the_root_of_the_density():
    f = offsets()
    density = 1e-14 * np.ones_like(f)
    single = jitter(f, density, 9.92e9)
    assert jitter(f, 4 * density, 9.92e9) == pytest.approx(2 * single, rel=1e-12)
    assert jitter(f, density, 2 * 9.92e9) == pytest.approx(single / 2, rel=1e-12)
    assert single == pytest.approx(np.sqrt(1e-14 * (1e8 - 1e4)) / (2 * np.pi * 9.92e9), rel=1e-4)


def test_integration_refuses_bad_input():
    f = offsets()
    with pytest.raises(NoiseError):
        integrate(f, -np.ones_like(f))
    with pytest.raises(NoiseError):
        integrate(f[::-1], np.ones_like(f))
    with pytest.raises(NoiseError):
        integrate(f, np.ones(f.size - 1))
    with pytest.raises(NoiseError):
        integrate(f, np.full_like(f, np.nan))


# ------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------

def test_white_phase_noise_through_first_order_low_pass():
    f = offsets()
    reference_side, _ = transfers(first_order, f, N)
    level = 1e-15
    expected = np.sqrt(N ** 2 * level * FC * arctan_span()) / (2 * np.pi * N * F_REF)
    assert jitter(f, N ** 2 * level * reference_side, N * F_REF) == pytest.approx(expected, rel=1e-3)


def test_vco_noise_through_first_order_high_pass():
    f = offsets()
    _, vco_side = transfers(first_order, f, N)
    level = 1e-2
    expected = np.sqrt(level / FC * arctan_span()) / (2 * np.pi * N * F_REF)
    assert jitter(f, level / f ** 2 * vco_side, N * F_REF) == pytest.approx(expected, rel=1e-3)


def test_transfers_are_not_swapped():
    f = np.array([1e3, 1e9])
    reference_side, vco_side = transfers(first_order, f, N)
    assert reference_side[0] == pytest.approx(1, rel=1e-3) and reference_side[1] < 1e-3
    assert vco_side[0] < 1e-3 and vco_side[1] == pytest.approx(1, rel=1e-3)


def test_ratio_is_read_from_the_closed_loop():
    assert ratio_of(textbook_loop(ratio=30)) == 30
    assert ratio_of(first_order) == N
    with pytest.raises(NoiseError):
        ratio_of(lambda f: 30.5 * np.ones(np.shape(f)))
    with pytest.raises(NoiseError):
        ratio_of(lambda f: np.zeros(np.shape(f)))


def test_textbook_loop_crosses_unity_at_its_bandwidth():
    loop = textbook_loop(fc=6e6, ratio=N)
    h = loop(np.array([6e6]))[0] / N
    gain = h / (1 - h)
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert loop(np.array([1.0]))[0] == pytest.approx(N, rel=1e-6)


def test_frequency_noise_becomes_phase_noise():
    f = np.array([1e5, 1e6])
    assert frequency_to_phase(f, np.array([100.0, 100.0])) == pytest.approx([1e-8, 1e-10])


def test_sampled_edge_jitter_returns_itself_through_a_flat_loop():
    f = offsets(4001, 1.0, F_REF / 2)
    sigma = 100e-15
    density = edge_density(sigma, F_REF, f) * N ** 2
    assert jitter(f, density, N * F_REF) == pytest.approx(sigma, rel=1e-3)
    assert jitter(f, edge_density(2 * sigma, F_REF, f) * N ** 2, N * F_REF) == pytest.approx(2 * sigma, rel=1e-3)
    with pytest.raises(NoiseError):
        edge_density(sigma, F_REF, np.array([1e6, 200e6]))


def test_gating_keeps_the_duty_of_white_noise_and_its_square_of_slow_noise():
    frequency = np.logspace(5, 10.5, 400)
    white = np.full_like(frequency, 1e-22)
    slow = np.where(frequency < 100e6, 1e-22, 1e-40)
    assert gated_weight(0.05, F_REF, frequency, white) == pytest.approx(0.05, rel=1e-6)
    assert gated_weight(0.2, F_REF, frequency, white) == pytest.approx(0.2, rel=1e-6)
    assert gated_weight(0.05, F_REF, frequency, slow) == pytest.approx(0.05 ** 2, rel=1e-3)
    assert gated_weight(0.2, F_REF, frequency, slow) == pytest.approx(0.2 ** 2, rel=1e-3)
    with pytest.raises(NoiseError):
        gated_weight(0.05, F_REF, frequency[frequency < 1e9], white[frequency < 1e9])
    with pytest.raises(NoiseError):
        gated_weight(1.5, F_REF, frequency, white)


# ------------------------------------------------------------------------------
# ngspice noise output
# ------------------------------------------------------------------------------

NAMES = ["frequency", "inoise_spectrum", "onoise_r1", "onoise_r1_1overf", "onoise_r1_thermal",
         "onoise_r.x1.r3", "onoise_r.x1.r3_1overf", "onoise_r.x1.r3_thermal", "onoise_spectrum"]
POINTS = [[1e3, 5.7578e-9, 3e-9, 0.0, 3e-9, 4e-9, 0.0, 4e-9, 5e-9],
          [1e4, 5.7578e-9, 6e-9, 0.0, 6e-9, 8e-9, 0.0, 8e-9, 1e-8]]


def raw_text(points=POINTS, count=None):
    """An ASCII noise rawfile in ngspice's layout: two resistors, one of them in a subcircuit."""
    lines = ["Title: * two resistors", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {count or len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for number, values in enumerate(points):
        lines.append(f" {number}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def raw_case(tmp_path, kind):
    """The two-resistor file as written, or damaged the way kind says."""
    text = raw_text()
    if kind == "unbalanced":
        text = raw_text([POINTS[0], POINTS[1][:-1] + [2e-8]])
    elif kind == "garbled":
        text = text.replace("8.000000000000000e-09", "8.0000000000e-O9")
    elif kind == "truncated":
        text = raw_text([POINTS[0]], count=2)
    path = tmp_path / f"noise_{kind}.raw"
    if kind != "missing":
        path.write_text(text)
    return path


def test_raw_file_is_read_by_device(tmp_path):
    frequency, devices = device_spectra(read_raw(raw_case(tmp_path, "two_resistors")), "case")
    assert frequency == pytest.approx([1e3, 1e4])
    assert set(devices) == {"r1", "x1.r3"}
    assert devices["r1"] == pytest.approx([3e-9, 6e-9])
    assert devices["x1.r3"] == pytest.approx([4e-9, 8e-9])


@pytest.mark.parametrize("kind", ["garbled", "truncated", "missing"])
def test_bad_raw_file_fails(tmp_path, kind):
    with pytest.raises(NoiseError):
        read_raw(raw_case(tmp_path, kind))


def test_output_spectrum_alone(tmp_path):
    frequency, total = output_spectrum(read_raw(raw_case(tmp_path, "two_resistors")), "case")
    assert total == pytest.approx([5e-9, 1e-8])
    with pytest.raises(NoiseError):
        output_spectrum({"frequency": frequency}, "case")


def test_contributions_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(NoiseError):
        device_spectra(read_raw(raw_case(tmp_path, "unbalanced")), "case")


def test_device_names_and_groups():
    assert strip_kind("r.xflt.xr.r1") == "xflt.xr.r1"
    assert strip_kind("n.xbias.xmp_enb.nsg13_hv_pmos") == "xbias.xmp_enb.nsg13_hv_pmos"
    assert strip_kind("rcc") == "rcc"
    groups = (("xflt.xr.", "r"), ("xcpp.", "cp_prop"))
    assert group_of("xcpp.xp1.nsg13_lv_pmos", groups) == "cp_prop"
    with pytest.raises(NoiseError):
        group_of("xunknown.m1", groups)


def test_noise_deck_refuses_klu(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    Corner.header.write_text("* nokit\n.option seed=1 method=trap\n")
    with pytest.raises(NoiseError):
        noise_deck(Corner(), "noise test", "r1 a 0 1k\n.options method=trap klu\n")
    assert "r1 a 0 1k" in noise_deck(Corner(), "noise test", "* KLU is not used here\nr1 a 0 1k\n")
    Corner.header.write_text("* nokit\n.option klu\n")
    with pytest.raises(NoiseError):
        noise_deck(Corner(), "noise test", "r1 a 0 1k\n")


# ------------------------------------------------------------------------------
# Impulse sensitivity and cyclostationary noise
# ------------------------------------------------------------------------------

def kicked_crossings(period, times, steps, count):
    quiet = np.arange(count) * period
    shift = np.zeros(count)
    for centre, step in zip(times, steps):
        shift[quiet > centre] -= step / (2 * np.pi) * period
    return quiet, quiet + shift


def test_kick_steps_and_phases_are_recovered():
    period = 100e-12
    times = 1e-9 + np.arange(6) * 8.25 * period
    steps = np.array([0.01, -0.004, 0.0, 0.02, -0.01, 0.005])
    quiet, kicked = kicked_crossings(period, times, steps, 80)
    phases, found = kick_response(quiet, kicked, times, period)
    assert found == pytest.approx(steps, abs=1e-12)
    assert phases == pytest.approx(2 * np.pi * np.array([0, 0.25, 0.5, 0.75, 0, 0.25]), abs=1e-9)


def test_later_crossings_are_a_phase_delay():
    period = 100e-12
    times = 1e-9 + np.arange(3) * 8 * period
    quiet, kicked = kicked_crossings(period, times, [-0.02, -0.02, -0.02], 40)
    assert np.all(kicked[-1] > quiet[-1])
    assert np.all(kick_response(quiet, kicked, times, period)[1] < 0)


def test_kick_response_refuses_unequal_runs():
    period = 100e-12
    times = 1e-9 + np.arange(3) * 8 * period
    quiet, kicked = kicked_crossings(period, times, [0.01, 0.01, 0.01], 40)
    with pytest.raises(NoiseError):
        kick_response(quiet, kicked[:-1], times, period)
    with pytest.raises(NoiseError):
        kick_response(quiet[:12], kicked[:12], times, period)


def test_fourier_fit_recovers_a_known_isf():
    theta = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 24))
    isf = lambda x: 0.1 + np.sin(x) - 0.3 * np.cos(2 * x)
    fit = fourier_fit(theta, isf(theta), 4)
    probe = np.linspace(0, 2 * np.pi, 7)
    assert fit(probe) == pytest.approx(isf(probe), abs=1e-9)


def test_cyclostationary_correlation():
    gp, gn = np.array([2.0]), np.array([-1.0])
    p, n = np.array([[3.0]]), np.array([[5.0]])
    independent = cyclostationary(gp, gn, p, n, p + n)
    assert independent[0, 0] == pytest.approx(4 * 3 + 1 * 5)
    opposed = cyclostationary(gp, gn, p, p, np.array([[0.0]]))
    assert opposed[0, 0] == pytest.approx((2 - (-1)) ** 2 * 3)
    same = cyclostationary(gp, gn, p, p, 4 * p)
    assert same[0, 0] == pytest.approx((2 + (-1)) ** 2 * 3)


def test_flicker_follows_the_mean_of_the_isf():
    theta = 2 * np.pi * np.arange(24) / 24
    ones = np.ones((24, 1))
    assert coherent(np.cos(theta), 0 * theta, ones, 0 * ones, ones)[0] == pytest.approx(0, abs=1e-12)
    assert coherent(2 + np.cos(theta), 0 * theta, 4 * ones, 0 * ones, 4 * ones)[0] == pytest.approx(16)
    # equal and opposite transfers to the two nodes, with opposite ISFs, add
    opposed = coherent(np.full(24, 1.0), np.full(24, -1.0), ones, ones, 0 * ones)
    assert opposed[0] == pytest.approx(4)
    together = coherent(np.full(24, 1.0), np.full(24, -1.0), ones, ones, 4 * ones)
    assert together[0] == pytest.approx(0, abs=1e-12)


# ------------------------------------------------------------------------------
# Slew at the switching points
# ------------------------------------------------------------------------------

def test_slew_of_a_sine_at_its_crossings():
    t = np.arange(0, 2e-9, 0.1e-12)
    amplitude, frequency = 0.3, 2e9
    pair = np.sin(2 * np.pi * frequency * t) * amplitude
    single = 0.6 + pair
    found = slews(t, {("a", "b"): pair, ("c", None): single}, 0.2e-9)
    expected = 2 * np.pi * frequency * amplitude
    assert found[("a", "b")] == pytest.approx((expected, frequency), rel=1e-3)
    assert found[("c", None)] == pytest.approx((expected, frequency), rel=1e-3)
    assert slews(t, {("a", "b"): 2 * pair}, 0.2e-9)[("a", "b")] == pytest.approx((2 * expected, frequency), rel=1e-3)
    with pytest.raises(NoiseError):
        slews(t, {("a", "b"): np.full_like(t, 0.5)}, 0.2e-9)


# ------------------------------------------------------------------------------
# Lock band and gate gains
# ------------------------------------------------------------------------------

class Stub:
    band_hz = list(10.5e9 - 60e6 * np.arange(32))
    vi_centre = 0.60

    def gains(self, band):
        return 500e6, 300e6


def test_lock_band_is_the_nearest_band():
    code, vi = lock_band(Stub(), 9.91e9)
    assert code == 10 and vi == pytest.approx(0.62)
    code, vi = lock_band(Stub(), 9.87e9)
    assert code == 10 or code == 11
    assert Stub.band_hz[code] + (vi - 0.60) * 500e6 == pytest.approx(9.87e9)


def test_gate_gains_split_each_tap():
    gates = gate_gains({"vg145": -80e6, "vg130": -140e6, "vg115": -180e6, "vg100": -290e6, "vbank": 5e6,
                        "vp": 300e6})
    assert gates["gpp"] == gates["gpn"] == pytest.approx(-150e6)
    assert gates["gip2"] == gates["gin2"] == pytest.approx(-70e6)
    assert gates["gip1"] == pytest.approx(-40e6) and gates["gin3"] == pytest.approx(-90e6)
    assert gates["vbank"] == pytest.approx(5e6)
    assert sum(gates.values()) == pytest.approx(-80e6 - 140e6 - 180e6 - 300e6 + 5e6)


def test_gate_gains_need_every_integral_tap():
    with pytest.raises(KeyError):
        gate_gains({"vg115": -80e6, "vg100": -440e6, "vg085": -180e6, "vbank": 5e6, "vp": 300e6})


# ------------------------------------------------------------------------------
# Densities on file
# ------------------------------------------------------------------------------

def test_densities_round_trip(tmp_path):
    f = offsets(201)
    path = tmp_path / "noise_density.txt"
    write_densities(path, f, {"vco": np.full(f.shape, 1e-12), "pfd": 4e-12 / (1 + (f / FC) ** 2)})
    read_f, densities = read_densities(path)
    assert np.allclose(read_f, f, rtol=1e-6)
    assert np.all(densities["cp_int"] == 0)
    flat = jitter(read_f, densities["vco"], 9.92e9)
    assert flat == pytest.approx(np.sqrt(1e-12 * (1e8 - 1e4)) / (2 * np.pi * 9.92e9), rel=1e-4)
    assert jitter(read_f, densities["pfd"], 9.92e9) == pytest.approx(
        np.sqrt(4e-12 * FC * arctan_span()) / (2 * np.pi * 9.92e9), rel=1e-3)
    assert np.allclose(densities["total"], densities["vco"] + densities["pfd"], rtol=1e-5)



def test_densities_reject_unknown_source(tmp_path):
    with pytest.raises(NoiseError):
        write_densities(tmp_path / "noise_density.txt", offsets(11), {"reference": np.ones(11)})


@pytest.mark.parametrize("text", [
    "",
    "# offset_hz vco\n1e4 1e-12\n1e5 1e-12\n",
    "# offset_hz vco ladder cp_prop cp_int r vref divider cml2cmos pfd total\n1e4 1 1 1 1 1 1 1 1 1 9\n",
    "# offset_hz vco ladder cp_prop cp_int r vref divider cml2cmos pfd total\n"
    "1e5 1 1 1 1 1 1 1 1 1 9\n1e4 1 1 1 1 1 1 1 1 1 9\n",
    "# offset_hz vco ladder cp_prop cp_int r vref divider cml2cmos pfd total\n"
    "1e4 1 1 1 1 1 1 1 1 1 9\n1e5 1 1 1 x 1 1 1 1 1 9\n",
])
def test_densities_garbled_fail(tmp_path, text):
    path = tmp_path / "noise_density.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_densities(path)


def test_densities_missing_fail(tmp_path):
    with pytest.raises(NoiseError):
        read_densities(tmp_path / "noise_density.txt")

