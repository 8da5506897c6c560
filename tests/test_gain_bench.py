# ------------------------------------------------------------------------------
# test_gain_bench.py    loop gain at the corner without the model's restart decks
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np
import pytest

from benches.measure import MeasureError
from model import bench, blocks

F_REF = 320e6
KVI   = 1e3
SLOPE = 1e19                        # integral zero near 25 kHz, well below the crossover
AREA  = 2.0


class Corner:
    name = "tt"
    temp = 27.0
    vdd = 1.2
    vcc = 2.5
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder):
        self.folder = folder


def bank(code):
    capacitance = 450e-15 + sum(unit * 1e-15 for k, unit in enumerate((6.0, 12.3, 24.5, 49.0, 98.0))
                                if code >> k & 1)
    return float(1 / (2 * np.pi * np.sqrt(0.5e-9 * capacitance)))


def stub(monkeypatch, kvp_9600, kvp_9920, slope=SLOPE, bands=bank):
    """Decks of the gain bench as known answers, and a record of every deck asked for."""
    asked = []

    def record(name, answer):
        def deck(*args, **kwargs):
            asked.append(name)
            return answer(*args, **kwargs)
        return deck

    lock = {"lock": 9.4e-12, "lock_delay": 0.1e-9, "integral_slope": slope, "trst": 150e-12, "vp_area": AREA,
            "tau_p": 1e-15, "vp_area_lock": 0.0, "pump_delay": 0.0, "vref": 0.6, "spread": 0.3e-12}
    monkeypatch.setattr(blocks, "lock_point", record("lock", lambda *args: lock))
    monkeypatch.setattr(blocks.pump, "band_frequency", record("band", lambda corner, code: bands(code)))
    monkeypatch.setattr(blocks, "pump_table", record("table", lambda corner: ([0.0, 1.2], [300e-6] * 2, [300e-6] * 2)))
    monkeypatch.setattr(blocks, "channel_gains", record(
        "gains", lambda corner, code: (kvp_9920 if bands(code) > 9.76e9 else kvp_9600, KVI)))
    for name in ("hold_leakage", "hold_steps", "restart_latency"):
        monkeypatch.setattr(blocks, name, record(name, lambda *args, **kwargs: pytest.fail("not a gain deck")))
    monkeypatch.setattr(blocks.flag, "measured_thresholds", record("flag", lambda *args: pytest.fail("not a gain deck")))
    return asked


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def proportional(kvp, ratio):
    """Crossover and margin of a proportional loop with a small integral path: a sample's
    half-period delay, and the integral zero's own lag at the crossover."""
    crossing = kvp * AREA / (2 * np.pi * ratio)
    zero = KVI * SLOPE / F_REF / (2 * np.pi * kvp * AREA)
    return crossing / 1e6, 90 - 180 * crossing / F_REF - np.degrees(np.arctan(zero / crossing))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kvp_9600, kvp_9920", [(120e6, 100e6), (100e6, 130e6)])
def test_gain_bench_prints_both_channels_and_the_worst(tmp_path, monkeypatch, capsys, kvp_9600, kvp_9920):
    stub(monkeypatch, kvp_9600, kvp_9920)
    bench.gain_bench(Corner(tmp_path))
    found = printed(capsys.readouterr().out)
    bandwidth_30, margin_30 = proportional(kvp_9600, 30)
    bandwidth_31, margin_31 = proportional(kvp_9920, 31)
    assert found["bandwidth_30_mhz"] == pytest.approx(bandwidth_30, rel=0.01)
    assert found["bandwidth_31_mhz"] == pytest.approx(bandwidth_31, rel=0.01)
    assert found["phase_margin_30_deg"] == pytest.approx(margin_30, abs=0.1)
    assert found["phase_margin_31_deg"] == pytest.approx(margin_31, abs=0.1)
    # below the 3 MHz limit, the lower bandwidth is the worse; the wider loop has the smaller margin
    assert found["bandwidth_mhz"] == pytest.approx(min(bandwidth_30, bandwidth_31), rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(min(margin_30, margin_31), abs=0.1)
    assert found["fz_mhz"] * 1e6 == pytest.approx(KVI * SLOPE / F_REF / (2 * np.pi * kvp_9920 * AREA), abs=60)


def test_gain_bench_runs_no_hold_latency_trim_or_flag_deck(tmp_path, monkeypatch, capsys):
    asked = stub(monkeypatch, 120e6, 100e6)
    bench.gain_bench(Corner(tmp_path))
    assert sorted(asked) == sorted(["lock", "table"] + ["band"] * len(blocks.BANDS) + ["gains"] * 2)
    found = printed(capsys.readouterr().out)
    assert found["band_00_ghz"] == pytest.approx(bank(0) / 1e9, abs=1e-4)
    assert not [name for name in found if name.startswith(("hold_", "latency_", "trim_", "flag_", "restart_"))]
    assert (tmp_path / "params.json").is_file()


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_gain_bench_fails_on_a_band_without_a_frequency(tmp_path, monkeypatch):
    stub(monkeypatch, 120e6, 100e6, bands=lambda code: np.nan if code == 8 else bank(code))
    with pytest.raises(MeasureError):
        bench.gain_bench(Corner(tmp_path))


def test_gain_bench_fails_on_a_loop_that_never_crosses_unity(tmp_path, monkeypatch):
    stub(monkeypatch, 1e-3, 1e-3, slope=1e3)
    with pytest.raises(bench.GainError):
        bench.gain_bench(Corner(tmp_path))


def test_an_unknown_bench_name_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench.py", "gains"])
    with pytest.raises(bench.BenchError, match="gain"):
        bench.main()
