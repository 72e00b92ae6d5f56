"""Behavioural model of the trimmed ring, fitted to block runs at one corner.

    VREP  = B(VCTRL)                                             buffer transfer, with the ring's current as its load
    T(n, V) = T0(V) + n (T31(V) - T0(V)) / 31 + A(V) n (n - 31)   period at code n
    A(V) = (T15(V) - T0(V) - 15 (T31(V) - T0(V)) / 31) / (15 (15 - 31))
    f(n, VCTRL) = 1 / T(n, B(VCTRL))
    Kvco(n, VCTRL) = df / dVCTRL

The binary bank adds n LSB steps of capacitance, but the period is not straight in n. On the drawn core each step
adds more period at high codes than at low ones at every record corner but slow_bcs, where the steps shrink a
little, so the period is a parabola in n through codes 0, 15 and 31. Code 15 holds every bit but the MSB, so a bank
whose MSB is not worth 16 LSBs shows at code 16. T0, T15 and T31 are polynomials in VREP fitted to the core's
period at those codes; B is interpolated from the buffer's DC transfer. The search is addro.search run on
f(n, 0.9 V), which the buffer gives from VFORCE exactly as from VCTRL.
"""

from dataclasses import dataclass

import numpy as np

from addro import measure, search

CODES = 32
LAST = CODES - 1
MIDDLE = 15                                     # every bit but the MSB
CHECK = 16                                      # the centre code, the MSB alone: no fit point
ORDER = 4                                       # polynomial order of T0(V), T15(V) and T31(V)
VREP_GRID = np.round(np.arange(0.55, 1.1501, 0.05), 3)
VCTRL_LIN = np.round(np.linspace(0.6, 1.1, 11), 3)
FORCE = 0.9
DV = 1e-3                                       # central difference for Kvco


class ModelError(ValueError):
    pass


@dataclass
class CoreSweep:
    """The core alone at codes 0, 15 and 31 over VREP: f in Hz, VREP in V."""
    vrep: np.ndarray
    f0: np.ndarray
    f15: np.ndarray
    f31: np.ndarray

    def check(self):
        for name in ("vrep", "f0", "f15", "f31"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != np.asarray(self.vrep).shape or value.size < ORDER + 2:
                raise ModelError(f"core sweep: {name} needs {ORDER + 2} or more points, as many as vrep")
            if not np.all(np.isfinite(value)) or np.any(value <= 0):
                raise ModelError(f"core sweep: {name} holds a value that is not finite and positive")
        if np.any(np.diff(self.vrep) <= 0):
            raise ModelError("core sweep: vrep must rise")
        if np.any(self.f15 >= self.f0) or np.any(self.f31 >= self.f15):
            raise ModelError("core sweep: f must fall from code 0 to 15 to 31")


@dataclass
class BufferTransfer:
    """VREP against VCTRL from the buffer's DC sweep."""
    vctrl: np.ndarray
    vrep: np.ndarray

    def check(self):
        if np.asarray(self.vctrl).shape != np.asarray(self.vrep).shape or len(self.vctrl) < 2:
            raise ModelError("buffer transfer: vctrl and vrep need two or more points each, as many of each")
        if not (np.all(np.isfinite(self.vctrl)) and np.all(np.isfinite(self.vrep))):
            raise ModelError("buffer transfer holds a value that is not finite")
        if np.any(np.diff(self.vctrl) <= 0) or np.any(np.diff(self.vrep) <= 0):
            raise ModelError("buffer transfer: VREP must rise with VCTRL")


class Model:
    def __init__(self, core, buffer):
        core.check()
        buffer.check()
        self.core, self.buffer = core, buffer
        self.fits = {code: np.polyfit(core.vrep, 1 / np.asarray(f), ORDER)
                     for code, f in ((0, core.f0), (MIDDLE, core.f15), (LAST, core.f31))}
        self.vrep_range = (float(core.vrep[0]), float(core.vrep[-1]))

    # EQUATIONS
    def vrep(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        if np.any(vctrl < self.buffer.vctrl[0]) or np.any(vctrl > self.buffer.vctrl[-1]):
            raise ModelError(f"VCTRL outside the buffer sweep {self.buffer.vctrl[0]} to {self.buffer.vctrl[-1]} V")
        return np.interp(vctrl, self.buffer.vctrl, self.buffer.vrep)

    def period(self, code, vrep):
        if not 0 <= code <= LAST:
            raise ModelError(f"code {code} out of range")
        vrep = np.asarray(vrep, dtype=float)
        if np.any(vrep < self.vrep_range[0]) or np.any(vrep > self.vrep_range[1]):
            raise ModelError(f"VREP outside the core sweep {self.vrep_range[0]} to {self.vrep_range[1]} V")
        t0, t15, t31 = (np.polyval(self.fits[n], vrep) for n in (0, MIDDLE, LAST))
        bend = (t15 - t0 - MIDDLE * (t31 - t0) / LAST) / (MIDDLE * (MIDDLE - LAST))
        return t0 + code * (t31 - t0) / LAST + bend * code * (code - LAST)

    def f_vrep(self, code, vrep):
        return 1 / self.period(code, vrep)

    def f(self, code, vctrl):
        return self.f_vrep(code, self.vrep(vctrl))

    def kvco(self, code, vctrl):
        """df/dVCTRL in Hz/V."""
        return (self.f(code, vctrl + DV) - self.f(code, vctrl - DV)) / (2 * DV)

    def kvrep(self, code, vrep):
        """df/dVREP in Hz/V, for the buffer's noise."""
        return (self.f_vrep(code, vrep + DV) - self.f_vrep(code, vrep - DV)) / (2 * DV)

    def linearity_pct(self, code):
        return measure.linearity_error_pct(VCTRL_LIN, self.f(code, VCTRL_LIN))

    # SEARCH
    def f_per_code(self, vctrl=FORCE):
        return [float(self.f(code, vctrl)) for code in range(CODES)]

    def searched_code(self):
        return search.search_frequencies(self.f_per_code())

    # FIT
    def fit_error_pct(self):
        """Largest departure of the fitted periods from the swept ones, in percent."""
        swept = {0: self.core.f0, MIDDLE: self.core.f15, LAST: self.core.f31}
        errors = [np.abs(np.polyval(self.fits[code], self.core.vrep) * np.asarray(f) - 1) for code, f in swept.items()]
        return float(100 * np.max(errors))

    # RECORDS
    def records(self):
        """One row a code: f at VCTRL 0.6, 0.9 and 1.1 V, Kvco at 0.9 V and linearity over 0.6 to 1.1 V."""
        return [{"code": code,
                 "f_ghz": float(self.f(code, FORCE)) / 1e9,
                 "f_low_ghz": float(self.f(code, 0.6)) / 1e9,
                 "f_high_ghz": float(self.f(code, 1.1)) / 1e9,
                 "kvco_ghz_per_v": float(self.kvco(code, FORCE)) / 1e9,
                 "linearity_pct": self.linearity_pct(code)}
                for code in range(CODES)]


def agreement_pct(f_model, f_transistors):
    """|f(model) - f(transistors)| / f(transistors), in percent."""
    if not (np.isfinite(f_model) and np.isfinite(f_transistors)) or f_model <= 0 or f_transistors <= 0:
        raise ModelError("agreement needs two finite, positive frequencies")
    return float(100 * abs(f_model - f_transistors) / f_transistors)
