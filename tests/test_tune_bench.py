import math

import numpy as np
import pytest

from tutti.measure import MeasureError, quadrature_frequency
from tutti.tune_bench import code_at, code_changes, code_record, code_sources, one_step_excursions

VDD = 1.8


def biquad(f, f0=150e3, q=0.75):
    s = 1j * np.asarray(f) / f0
    return 1.0 / (s * s + s / q + 1.0)


def bits_of(codes):
    codes = np.asarray(codes)
    return np.array([VDD * ((codes >> bit) & 1) for bit in range(7)], dtype=float)


# Quadrature frequency

def test_quadrature_of_a_known_biquad():
    f = np.logspace(3, 7, 201)
    h = biquad(f, 150e3)
    assert quadrature_frequency(f, h.real, h.imag) == pytest.approx(150e3, rel=2e-4)


def test_quadrature_of_an_inverted_response_is_the_same():
    f = np.logspace(3, 7, 201)
    h = -biquad(f, 120e3)
    assert quadrature_frequency(f, h.real, h.imag) == pytest.approx(120e3, rel=2e-4)


def test_quadrature_tells_apart_two_filters_in_both_orders():
    f = np.logspace(3, 7, 201)
    low, high = biquad(f, 140e3), biquad(f, 160e3)
    assert quadrature_frequency(f, low.real, low.imag) < quadrature_frequency(f, high.real, high.imag)


def test_quadrature_of_a_first_order_low_pass_fails():
    f = np.logspace(3, 7, 201)
    h = 1.0 / (1.0 + 1j * f / 150e3)
    with pytest.raises(MeasureError, match="never 90"):
        quadrature_frequency(f, h.real, h.imag)


def test_quadrature_of_a_garbled_sweep_fails():
    f = np.logspace(3, 7, 201)
    h = biquad(f)
    with pytest.raises(MeasureError):
        quadrature_frequency(f[::-1], h.real, h.imag)
    with pytest.raises(MeasureError):
        quadrature_frequency(f, h.real[:-1], h.imag)


# Code record

def test_code_record_reads_bits_least_significant_first():
    codes = np.array([0, 1, 48, 95, 64, 127])
    assert list(code_record(bits_of(codes), VDD)) == list(codes)


def test_code_record_at_low_supply():
    codes = np.array([3, 60])
    bits = bits_of(codes) * 1.62 / VDD
    assert list(code_record(bits, 1.62)) == [3, 60]


def test_code_record_refuses_wrong_bit_count():
    with pytest.raises(MeasureError, match="7 tcode bits"):
        code_record(bits_of([1, 2])[:6], VDD)


def test_code_changes_skip_codes_between_edges():
    t = np.array([0, 1e-6, 1.00001e-6, 1.00002e-6, 2e-6, 3e-6, 4e-6])
    codes = [48, 48, 49, 50, 50, 51, 51]
    assert code_changes(t, codes) == [(0.0, 48), (1.00002e-6, 50), (3e-6, 51)]


def test_code_at_takes_the_code_in_force():
    changes = [(0.0, 48), (5e-6, 60), (9e-6, 61)]
    assert code_at(changes, 4.9e-6) == 48
    assert code_at(changes, 9e-6) == 61
    with pytest.raises(MeasureError):
        code_at(changes, -1e-6)


def test_code_changes_refuse_time_going_back():
    with pytest.raises(MeasureError, match="does not increase"):
        code_changes([0, 2e-6, 1e-6], [1, 2, 3])


# One-code steps

def stepped_output(change_at, size, width=5e-6):
    t = np.linspace(0, 40e-6, 4001)
    y = np.full_like(t, 2.5e-6)
    bump = (t >= change_at) & (t < change_at + width)
    y[bump] += size
    return t, y


def test_one_step_excursion_of_a_known_bump():
    t, y = stepped_output(10e-6, 0.05e-6)
    changes = [(0.0, 60), (10e-6, 59)]
    assert one_step_excursions(t, y, changes) == pytest.approx(2.0, rel=1e-6)


def test_one_step_excursion_ignores_larger_code_changes():
    t, y = stepped_output(10e-6, 0.5e-6)
    _, small = stepped_output(25e-6, 0.025e-6)
    y = y + small - 2.5e-6
    changes = [(0.0, 48), (10e-6, 80), (25e-6, 79)]
    assert one_step_excursions(t, y, changes) == pytest.approx(1.0, rel=1e-3)


def test_one_step_excursion_takes_the_worst_in_both_orders():
    t, first = stepped_output(10e-6, 0.075e-6)
    _, second = stepped_output(25e-6, 0.025e-6)
    changes = [(0.0, 60), (10e-6, 61), (25e-6, 62)]
    worst = one_step_excursions(t, first + second - 2.5e-6, changes)
    assert worst == pytest.approx(3.0, rel=1e-3)
    t, first = stepped_output(10e-6, 0.025e-6)
    _, second = stepped_output(25e-6, 0.075e-6)
    assert one_step_excursions(t, first + second - 2.5e-6, changes) == pytest.approx(3.0, rel=1e-3)


def test_one_step_excursion_needs_a_one_code_change():
    t, y = stepped_output(10e-6, 0.05e-6)
    with pytest.raises(MeasureError, match="exactly one code"):
        one_step_excursions(t, y, [(0.0, 48), (10e-6, 80)])


def test_code_sources_drive_every_bit_and_active():
    text = code_sources(0b1010101, 1.8)
    assert "VC0 code0_src 0 1.8" in text and "VC1 code1_src 0 0" in text
    assert "VC6 code6_src 0 1.8" in text and "VACT active_src 0 1.8" in text


# Code the loop holds, for the tuned supply

def fake_replica(monkeypatch, f90_of_code):
    import tutti.tune_supply as tune_supply
    calls = []

    def replica_f90(bench, code, vdd):
        calls.append(code)
        return f90_of_code(code)

    monkeypatch.setattr(tune_supply, "replica_f90", replica_f90)
    return tune_supply, calls


def test_lock_code_is_the_code_nearest_the_target(monkeypatch):
    # 0.64 kHz a code through 150 kHz between codes 81 and 82, nearer 82
    tune_supply, calls = fake_replica(monkeypatch, lambda code: 97.9e3 + 0.64e3 * code)
    code, found = tune_supply.lock_code(None, 1.8)
    assert code == 81 or code == 82
    nearest = min(range(128), key=lambda c: abs(97.9e3 + 0.64e3 * c - 150e3))
    assert code == nearest
    assert len(calls) <= 10


def test_lock_code_clamps_at_both_ends(monkeypatch):
    tune_supply, _ = fake_replica(monkeypatch, lambda code: 160e3 + code)
    assert tune_supply.lock_code(None, 1.8)[0] == 0
    tune_supply, _ = fake_replica(monkeypatch, lambda code: 100e3 + code)
    assert tune_supply.lock_code(None, 1.8)[0] == 127
