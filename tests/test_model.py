import numpy as np
import pytest

from addro import core_alone, measure, model

VREP = model.VREP_GRID
STEP = 6e-12                    # period added by each LSB step


def period0(vrep):
    return 1 / 2.4e9 * (1 - 0.4 * (vrep - 0.9) + 0.1 * (vrep - 0.9) ** 2)


def ring(offset=0.0, step=STEP, bend=0.0):
    def period(code):
        return period0(VREP) + code * step + bend * code * (code - 31)
    core = model.CoreSweep(vrep=VREP.copy(), f0=1 / period(0), f15=1 / period(15), f31=1 / period(31))
    vctrl = np.round(np.arange(0.55, 1.1501, 0.01), 3)
    buffer = model.BufferTransfer(vctrl=vctrl, vrep=vctrl + offset)
    return model.Model(core, buffer)


# EQUATIONS
def test_period_adds_one_step_per_code():
    ring_model = ring()
    for code in (0, 1, 16, 31):
        assert ring_model.period(code, 0.9) == pytest.approx(period0(0.9) + code * STEP, rel=1e-6)


def test_period_follows_the_bend_through_code_15():
    bend = -0.02 * STEP
    ring_model = ring(bend=bend)
    for code in (8, 16, 24):
        assert ring_model.period(code, 0.9) == pytest.approx(period0(0.9) + code * STEP + bend * code * (code - 31),
                                                            rel=1e-6)
    assert ring_model.period(16, 0.9) > ring().period(16, 0.9)


def test_frequency_at_a_code_known():
    ring_model = ring()
    assert ring_model.f(16, 0.9) == pytest.approx(1 / (1 / 2.4e9 + 16 * STEP), rel=1e-6)


def test_buffer_offset_moves_vrep_not_vctrl():
    low, high = ring(offset=-0.02), ring(offset=0.02)
    assert low.f(16, 0.9) == pytest.approx(ring().f_vrep(16, 0.88), rel=1e-6)
    assert high.f(16, 0.9) == pytest.approx(ring().f_vrep(16, 0.92), rel=1e-6)
    assert low.f(16, 0.9) < high.f(16, 0.9)


def test_kvco_sign_and_size():
    ring_model = ring()
    expected = (ring_model.f(0, 0.95) - ring_model.f(0, 0.85)) / 0.1
    kvco = ring_model.kvco(0, 0.9)
    assert kvco > 0
    assert kvco == pytest.approx(expected, rel=0.01)
    assert ring_model.kvrep(0, 0.9) == pytest.approx(kvco, rel=1e-3)


def test_linearity_of_a_straight_line_is_small_and_of_a_bend_is_not():
    vctrl = np.round(np.arange(0.55, 1.1501, 0.01), 3)
    middle = 1.6e9 + 1.3e9 * (VREP - 0.9)
    straight = model.CoreSweep(vrep=VREP.copy(), f0=2e9 + 1.6e9 * (VREP - 0.9), f15=middle,
                               f31=1.5e9 + 1.2e9 * (VREP - 0.9))
    bent = model.CoreSweep(vrep=VREP.copy(), f0=2e9 + 1.6e9 * (VREP - 0.9) - 2e9 * (VREP - 0.9) ** 2, f15=middle,
                           f31=1.5e9 + 1.2e9 * (VREP - 0.9))
    buffer = model.BufferTransfer(vctrl=vctrl, vrep=vctrl)
    assert model.Model(straight, buffer).linearity_pct(0) < 0.2
    curve = 2e9 + 1.6e9 * (model.VCTRL_LIN - 0.9) - 2e9 * (model.VCTRL_LIN - 0.9) ** 2
    assert model.Model(bent, buffer).linearity_pct(0) == pytest.approx(
        measure.linearity_error_pct(model.VCTRL_LIN, curve), rel=0.05)


def test_search_finds_the_code_at_two_gigahertz():
    step = (0.4998e-9 - period0(0.9)) / 20
    ring_model = ring(step=step)
    assert ring_model.searched_code() == 20
    assert ring_model.f(20, 0.9) == pytest.approx(2.0008e9, rel=1e-6)


def test_fit_error_small_for_smooth_sweeps():
    assert ring().fit_error_pct() < 0.01


def test_records_one_row_a_code():
    rows = ring().records()
    assert [row["code"] for row in rows] == list(range(32))
    assert rows[0]["f_ghz"] > rows[31]["f_ghz"]
    assert rows[0]["f_low_ghz"] < rows[0]["f_ghz"] < rows[0]["f_high_ghz"]


# AGREEMENT
def test_agreement_is_against_the_transistors():
    assert model.agreement_pct(2.04e9, 2.0e9) == pytest.approx(2.0)
    assert model.agreement_pct(2.0e9, 2.04e9) == pytest.approx(100 * 0.04 / 2.04)
    assert model.agreement_pct(1.96e9, 2.0e9) == pytest.approx(2.0)


@pytest.mark.parametrize("f_model, f_transistors", [(np.nan, 2e9), (2e9, 0.0), (-1e9, 2e9)])
def test_agreement_rejects_bad_input(f_model, f_transistors):
    with pytest.raises(model.ModelError):
        model.agreement_pct(f_model, f_transistors)


# BAD BLOCK RUNS
def test_sweep_with_a_nan_fails():
    f0 = 1 / period0(VREP)
    f0[3] = np.nan
    with pytest.raises(model.ModelError):
        model.Model(model.CoreSweep(VREP.copy(), f0, f0 / 1.2, f0 / 1.5), ring().buffer)


def test_sweep_with_codes_swapped_fails():
    good = ring().core
    with pytest.raises(model.ModelError):
        model.Model(model.CoreSweep(VREP.copy(), good.f31, good.f15, good.f0), ring().buffer)
    with pytest.raises(model.ModelError):
        model.Model(model.CoreSweep(VREP.copy(), good.f0, good.f31, good.f15), ring().buffer)


def test_short_sweep_fails():
    good = ring().core
    with pytest.raises(model.ModelError):
        model.Model(model.CoreSweep(VREP[:3], good.f0[:3], good.f15[:3], good.f31[:3]), ring().buffer)


def test_falling_buffer_fails():
    vctrl = np.linspace(0.55, 1.15, 61)
    with pytest.raises(model.ModelError):
        model.Model(ring().core, model.BufferTransfer(vctrl, 1.5 - vctrl))


def test_outside_the_sweeps_fails():
    with pytest.raises(model.ModelError):
        ring().f(16, 1.2)
    with pytest.raises(model.ModelError):
        ring().f(32, 0.9)


# CORE CURRENT
def test_mean_between_known_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert core_alone.mean_between(time, 2 * time / 1e-9, 0.0, 1e-9) == pytest.approx(1.0)
    assert core_alone.mean_between(time, 2 * time / 1e-9, 0.5e-9, 1e-9) == pytest.approx(1.5)


def test_mean_between_needs_samples():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        core_alone.mean_between(time, time, 0.52e-9, 0.55e-9)
