# ==============================================================================
# plant.py  Duty-cycle and common-mode plant for the calibration loop
# ==============================================================================

import math
import numbers
import statistics

import numpy as np

CODE_MIN       = 0
CODE_MAX       = 127
RESET_CODE     = 64
SELECT_AVERAGE = (0b00, 0b11)
SELECT_UPPER   = 0b01
SELECT_LOWER   = 0b10

# dccplant rounds the detector offset's mean, sigma and bounds to 1 uV, so
# they may stand a few uV off the figures of their samples.
OFFSET_ROUNDING_MV = 0.01


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _codes(values, name):
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{name} must be a non-empty list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} holds {value!r}, not an integer code")
        if not CODE_MIN <= value <= CODE_MAX:
            raise ValueError(f"{name} holds code {value}, outside {CODE_MIN}..{CODE_MAX}")
    codes = np.array(values, dtype=int)
    if np.any(np.diff(codes) <= 0):
        raise ValueError(f"{name} must be strictly ascending")
    return codes


def _series(values, name, length):
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ValueError(f"{name} must be a list of {length} values, one a code")
    return np.array([_number(value, f"{name}[{n}]") for n, value in enumerate(values)])


def _key(table, key, where="plant"):
    if not isinstance(table, dict):
        raise ValueError(f"{where} must be a dict")
    if key not in table:
        raise ValueError(f"{where} has no key {key!r}")
    return table[key]


def _crossing(codes, values, level):
    """First code (interpolated) where the table passes through level."""
    shifted = values - level
    for n in range(len(codes) - 1):
        a, b = shifted[n], shifted[n + 1]
        if a == 0:
            return float(codes[n])
        if a * b < 0:
            return float(codes[n] + (codes[n + 1] - codes[n]) * a / (a - b))
    if shifted[-1] == 0:
        return float(codes[-1])
    return None


def offset_bounds(plant):
    """Low and high bound of the detector offset (mean -3 and +3 sigma, mV), checked against its samples."""
    offset = _key(plant, "detector_offset_mv")
    where = "detector_offset_mv"
    samples = _key(offset, "samples", where)
    seeds = _key(offset, "seeds", where)
    if not isinstance(samples, (list, tuple)) or len(samples) < 2:
        raise ValueError(f"{where}.samples must list at least two samples")
    if not isinstance(seeds, (list, tuple)) or len(seeds) != len(samples):
        raise ValueError(f"{where}.seeds must hold one seed a sample")
    values = [_number(value, f"{where}.samples[{n}]") for n, value in enumerate(samples)]
    mean = _number(_key(offset, "mean", where), f"{where}.mean")
    sigma = _number(_key(offset, "sigma", where), f"{where}.sigma")
    low = _number(_key(offset, "low", where), f"{where}.low")
    high = _number(_key(offset, "high", where), f"{where}.high")

    # sigma is the sample standard deviation (n - 1)
    expected = {"mean": (mean, statistics.fmean(values)),
                "sigma": (sigma, statistics.stdev(values)),
                "low": (low, mean - 3 * sigma),
                "high": (high, mean + 3 * sigma)}
    for name, (given, value) in expected.items():
        if abs(given - value) > OFFSET_ROUNDING_MV:
            raise ValueError(f"{where}.{name} is {given}, its samples give {value:.4f}")
    return low, high


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class DccPlant:
    """Detector inputs and decisions of tx_dcd against time, in ns and mV."""

    def __init__(self, plant, offset_mv):
        self.corner = str(_key(plant, "corner"))
        self.vdd = _number(_key(plant, "vdd"), "vdd", positive=True)
        self.codes = _codes(_key(plant, "codes"), "codes")
        self.skew_ps = _series(_key(plant, "skew_ps"), "skew_ps", len(self.codes))
        self.vdiff_mv = _series(_key(plant, "vdiff_mv"), "vdiff_mv", len(self.codes))
        self.tau_ns = _number(_key(plant, "tau_ns"), "tau_ns", positive=True)
        self.offset_low_mv, self.offset_high_mv = offset_bounds(plant)
        self.offset_mv = _number(offset_mv, "offset_mv")

        decisions = _key(plant, "decisions")
        self.threshold_mv = {}
        self.polarity = {}
        self.constant = {}
        for swap in (0, 1):
            order = _key(decisions, str(swap), "decisions")
            codes = _codes(_key(order, "codes", f"decisions[{swap}]"), f"decisions[{swap}].codes")
            outs = _key(order, "dcd_out", f"decisions[{swap}]")
            if not isinstance(outs, (list, tuple)) or len(outs) != len(codes):
                raise ValueError(f"decisions[{swap}].dcd_out must have one entry a code")
            if any(isinstance(o, bool) or o not in (0, 1) for o in outs):
                raise ValueError(f"decisions[{swap}].dcd_out must hold only 0 and 1")
            self._fit(swap, codes, np.array(outs, dtype=int))

        cm = _key(plant, "cm")
        self.vcmref_v = _number(_key(cm, "vcmref_v", "cm"), "cm.vcmref_v")
        self.vcm_v = _number(_key(cm, "vcm_v", "cm"), "cm.vcm_v")
        window = _key(cm, "window_mv", "cm")
        if not isinstance(window, (list, tuple)) or len(window) != 2:
            raise ValueError("cm.window_mv must hold the lower and upper trip points")
        self.window_mv = (_number(window[0], "cm.window_mv[0]"), _number(window[1], "cm.window_mv[1]"))
        if self.window_mv[0] >= self.window_mv[1]:
            raise ValueError("cm.window_mv must be [lower, upper] with lower < upper")
        self.settle_ns = 1e3 * _number(_key(cm, "settle_us", "cm"), "cm.settle_us", positive=True)

        self.reset()

    def _fit(self, swap, codes, outs):
        """Threshold th_s and polarity p_s of one input order."""
        changes = np.flatnonzero(np.diff(outs))
        if changes.size == 0:
            self.threshold_mv[swap] = None
            self.polarity[swap] = 0
            self.constant[swap] = int(outs[0])
            return
        if changes.size > 1:
            raise ValueError(f"decisions[{swap}] change more than once")
        n = changes[0]
        low, high = self.vdiff(codes[n]), self.vdiff(codes[n + 1])
        if low == high:
            raise ValueError(f"decisions[{swap}] change where vdiff does not")
        self.threshold_mv[swap] = 0.5 * (low + high)
        one_above = (high > low) == (outs[n + 1] == 1)
        self.polarity[swap] = 1 if one_above else -1
        self.constant[swap] = None

    # --------------------------------------------------------------------------
    # Tables
    # --------------------------------------------------------------------------

    def _table(self, values, code):
        if isinstance(code, bool) or not isinstance(code, numbers.Real) or not math.isfinite(code):
            raise ValueError(f"code must be a number, got {code!r}")
        if not CODE_MIN <= code <= CODE_MAX:
            raise ValueError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")

        # Codes beyond the measured ones hold the end value. The sweep stops
        # where the slow corners lose 1010 at main, and the error is taken to
        # keep the sign it has at the last measured code, so a search that
        # gets there runs on to the range end.
        return float(np.interp(code, self.codes, values))

    def vdiff(self, code):
        return self._table(self.vdiff_mv, code)

    def skew(self, code):
        return self._table(self.skew_ps, code)

    def balance_code(self):
        """Code where the even-odd skew crosses zero, or None."""
        return _crossing(self.codes, self.skew_ps, 0.0)

    def flip_level_mv(self, swap):
        """vdiff at which the decision of an order changes, offset included."""
        if self.polarity[swap] == 0:
            return None
        return self.threshold_mv[swap] - self.offset_mv / self.polarity[swap]

    def flip_point(self, swap):
        """Code (interpolated) where the decision of an order changes, or None."""
        level = self.flip_level_mv(swap)
        return None if level is None else _crossing(self.codes, self.vdiff_mv, level)

    # --------------------------------------------------------------------------
    # State
    # --------------------------------------------------------------------------

    def reset(self):
        self.now_ns = 0.0
        self.code = RESET_CODE
        self.swap = 0
        self.select = 0b00
        self.alternating = False
        self.bias_on = False
        self.bias_start_ns = 0.0
        self.rc_start_ns = 0.0
        self.rc_start_mv = 0.0
        self.stale_mv = 0.0
        self.stale_start_ns = 0.0

    def _advance(self, time_ns):
        time_ns = _number(time_ns, "time_ns")
        if time_ns < self.now_ns:
            raise ValueError(f"time runs back from {self.now_ns} ns to {time_ns} ns")
        self.now_ns = time_ns

    def advance(self, time_ns):
        self._advance(time_ns)

    def rc_mv(self, time_ns=None):
        """Filtered main minus mainb at the detector."""
        t = self.now_ns if time_ns is None else time_ns
        if not self.alternating:
            return 0.0
        target = self.vdiff(self.code)
        decay = math.exp(-(t - self.rc_start_ns) / self.tau_ns)
        return target + (self.rc_start_mv - target) * decay

    def vcm_v_at(self, time_ns=None):
        t = self.now_ns if time_ns is None else time_ns
        if not self.bias_on:
            return 0.0
        return self.vcm_v * (1.0 - math.exp(-(t - self.bias_start_ns) / self.settle_ns))

    def _target_mv(self, t):
        """Comparator input that the present code, swap and select settle to."""
        if self.select == SELECT_UPPER:
            return 1e3 * (self.vcm_v_at(t) - self.vcmref_v) - self.window_mv[1]
        if self.select == SELECT_LOWER:
            return 1e3 * (self.vcm_v_at(t) - self.vcmref_v) - self.window_mv[0]
        if self.polarity[self.swap] == 0:
            return None
        return self.polarity[self.swap] * (self.rc_mv(t) - self.threshold_mv[self.swap])

    def comparator_mv(self, time_ns=None):
        """Comparator input, less the offset, with the charge left by a change."""
        t = self.now_ns if time_ns is None else time_ns
        target = self._target_mv(t)
        if target is None:
            return None
        return target + self.stale_mv * math.exp(-(t - self.stale_start_ns) / self.tau_ns)

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def set_code(self, code, time_ns):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not CODE_MIN <= code <= CODE_MAX:
            raise ValueError(f"code must be an integer in {CODE_MIN}..{CODE_MAX}, got {code!r}")
        self._advance(time_ns)
        if code == self.code:
            return
        self.rc_start_mv = self.rc_mv()
        self.rc_start_ns = self.now_ns
        self.code = int(code)

    def set_pattern(self, alternating, time_ns):
        self._advance(time_ns)
        alternating = bool(alternating)
        if alternating and not self.alternating:
            self.rc_start_mv = 0.0
            self.rc_start_ns = self.now_ns
        self.alternating = alternating

    def set_bias(self, on, time_ns):
        self._advance(time_ns)
        on = bool(on)
        if on and not self.bias_on:
            self.bias_start_ns = self.now_ns
        self.bias_on = on

    def _route(self, swap, select, time_ns):
        self._advance(time_ns)
        if swap == self.swap and select == self.select:
            return
        before = self.comparator_mv()
        self.swap, self.select = swap, select
        after = self._target_mv(self.now_ns)
        self.stale_mv = 0.0 if before is None or after is None else before - after
        self.stale_start_ns = self.now_ns

    def set_swap(self, swap, time_ns):
        if swap not in (0, 1):
            raise ValueError(f"swap must be 0 or 1, got {swap!r}")
        self._route(int(swap), self.select, time_ns)

    def set_select(self, select, time_ns):
        if select not in (0, 1, 2, 3):
            raise ValueError(f"select must be 0 to 3, got {select!r}")
        self._route(self.swap, int(select), time_ns)

    def strobe(self, time_ns):
        """dcd_out taken on the rising edge of strobe."""
        self._advance(time_ns)
        if self.select in SELECT_AVERAGE and self.polarity[self.swap] == 0:
            return self.constant[self.swap]
        value = self.comparator_mv()
        if self.select in SELECT_AVERAGE:
            value += self.offset_mv
        return int(value > 0)
