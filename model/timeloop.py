"""The loop in the time domain, one reference cycle at a time."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

REFERENCE_HZ = 250e6
TUNING_STEP_V = 0.05

IDLE, UP, DOWN = 0, 1, -1


@dataclass
class LoopParameters:
    kvco_hz_per_v: float
    icp_a: float
    r: float
    c1: float
    c2: float
    r_hold: float
    half_n: int = 10
    reference_hz: float = 250e6
    vmid: float = 0.35
    f_lock_band_hz: float = 5e9

    def __post_init__(self):
        for name in ("kvco_hz_per_v", "icp_a", "r", "c1", "c2", "reference_hz", "f_lock_band_hz"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"loop parameter {name} must be positive and finite, not {value!r}")
        if not np.isfinite(self.r_hold) or self.r_hold < 0:
            raise ValueError(f"loop parameter r_hold must be zero or positive, not {self.r_hold!r}")
        if int(self.half_n) != self.half_n or self.half_n < 1:
            raise ValueError(f"half_n must be a positive integer, not {self.half_n!r}")

    @property
    def n(self):
        return 2 * self.half_n

    @property
    def vlock(self):
        """vctrl at which the lock band runs at N fref."""
        return self.vmid + (self.n * self.reference_hz - self.f_lock_band_hz) / self.kvco_hz_per_v


@dataclass
class Cycle:
    fb_edges: list
    early: bool
    late: bool
    phase_error_s: float
    vctrl: float
    frequency_hz: float
    c1_voltage: float = 0.0


@dataclass
class Filter:
    """C2 on vctrl, and R plus the hold switch in series to C1."""
    r_total: float
    c1: float
    c2: float
    v1: float
    v2: float

    def after(self, current, duration, held):
        """(v1, v2) after duration seconds of constant current into vctrl."""
        if held:
            return self.v1, self.v2 + current * duration / self.c2
        total = self.c1 + self.c2
        tau = self.r_total * self.c1 * self.c2 / total
        mean = (self.c1 * self.v1 + self.c2 * self.v2) / total + current * duration / total
        final = current * self.r_total * self.c1 / total
        difference = final + (self.v2 - self.v1 - final) * np.exp(-duration / tau)
        return mean - self.c2 / total * difference, mean + self.c1 / total * difference

    def vctrl_integral(self, current, duration, held):
        """Integral of vctrl over duration seconds of constant current."""
        if held:
            return self.v2 * duration + current * duration ** 2 / (2 * self.c2)
        total = self.c1 + self.c2
        tau = self.r_total * self.c1 * self.c2 / total
        mean = (self.c1 * self.v1 + self.c2 * self.v2) / total
        final = current * self.r_total * self.c1 / total
        start = self.v2 - self.v1
        return (mean * duration + current * duration ** 2 / (2 * total)
                + self.c1 / total * (final * duration - (start - final) * tau * np.expm1(-duration / tau)))


class Core:
    """The analog core in the phase domain, advanced one reference cycle at a time (the logic bench's plant).

    Between two edges the pump current is constant, so the filter voltages and the ring's phase have
    closed forms, and an fb edge is the root of the phase. The core leaves out the detector's dead zone
    and reset pulse, pump mismatch and compliance, leakage, the clamp's and hold switch's charge
    injection and settling (the clamp sets vctrl and C1 at once), ring start-up delay, and any curvature
    of the tuning inside a band (frequency is linear in vctrl through vmid +- TUNING_STEP_V).
    """

    def __init__(self, tuning, pump_current, r, c1, c2, r_hold, vmid, flag_threshold_s=100e-12,
                 reference_hz=REFERENCE_HZ, vctrl=None, c1_voltage=None):
        for name, value in (("r", r), ("c1", c1), ("c2", c2), ("vmid", vmid),
                            ("flag_threshold_s", flag_threshold_s), ("reference_hz", reference_hz)):
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"Core needs a positive {name}, not {value!r}")
        if not np.isfinite(r_hold) or r_hold < 0:
            raise ValueError(f"Core needs r_hold >= 0, not {r_hold!r}")
        self.tuning = tuning
        self.pump_current = pump_current
        self.vmid = vmid
        self.flag_threshold_s = flag_threshold_s
        self.period = 1 / reference_hz
        vctrl = vmid if vctrl is None else vctrl
        c1_voltage = vctrl if c1_voltage is None else c1_voltage
        self.filter = Filter(r + r_hold, c1, c2, c1_voltage, vctrl)
        self.lines = {}

        # ring cycles left to the next fb edge, None while the divider is held
        self.remaining = None
        self.detector = IDLE
        # time of the running pulse's start, from this cycle's reference edge (negative if in an earlier cycle)
        self.pulse_start = 0.0
        self.comparing = False
        self.lookback = None

    def line(self, range_code, band_code):
        """Tuning of a band as f(v) = f_at_vmid + slope (v - vmid), from two calls of tuning."""
        key = (range_code, band_code)
        if key not in self.lines:
            low = float(self.tuning(range_code, band_code, self.vmid - TUNING_STEP_V))
            high = float(self.tuning(range_code, band_code, self.vmid + TUNING_STEP_V))
            if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
                raise ValueError(f"tuning of range {range_code} band {band_code} gave {low!r}, {high!r}")
            self.lines[key] = ((low + high) / 2, (high - low) / (2 * TUNING_STEP_V))
        return self.lines[key]

    def frequency(self, controls, vctrl=None):
        if not controls.osc_en:
            return 0.0
        f_mid, slope = self.line(controls.range_code, controls.band)
        return f_mid + slope * ((self.filter.v2 if vctrl is None else vctrl) - self.vmid)

    def ring_cycles(self, controls, current, duration, held):
        if not controls.osc_en or duration <= 0:
            return 0.0
        f_mid, slope = self.line(controls.range_code, controls.band)
        integral = self.filter.vctrl_integral(current, duration, held)
        return (f_mid - slope * self.vmid) * duration + slope * integral

    def settle(self, current, duration, held):
        self.filter.v1, self.filter.v2 = self.filter.after(current, duration, held)

    def currents(self, controls, comparing):
        if not comparing or controls.clamp:
            return {IDLE: 0.0, UP: 0.0, DOWN: 0.0}
        icp = float(self.pump_current(controls.range_code, controls.icp))
        if not np.isfinite(icp) or icp < 0:
            raise ValueError(f"pump current of range {controls.range_code} code {controls.icp} is {icp!r}")
        return {IDLE: 0.0, UP: icp, DOWN: -icp}

    def run(self, controls, start, comparing, currents):
        """From start to the next reference edge; returns the fb edges and what the detector closed."""
        held = bool(controls.hold)
        edges = []
        closed = []
        now = start
        while now < self.period:
            current = currents[self.detector]
            left = self.period - now
            edge = None
            if self.remaining is not None and controls.osc_en:
                if self.ring_cycles(controls, current, left, held) >= self.remaining:
                    target = self.remaining
                    edge = brentq(lambda t: self.ring_cycles(controls, current, t, held) - target,
                                  0.0, left, xtol=1e-19, rtol=1e-15, maxiter=200)
            if edge is None:
                if self.remaining is not None and controls.osc_en:
                    self.remaining -= self.ring_cycles(controls, current, left, held)
                if not controls.clamp:
                    self.settle(current, left, held)
                break
            if not controls.clamp:
                self.settle(current, edge, held)
            now += edge
            edges.append(now)
            self.remaining = 2.0 * controls.ndiv

            # the fb edge
            if comparing:
                if self.detector == UP:
                    closed.append(now - self.pulse_start)
                    self.detector = IDLE
                elif self.detector == IDLE:
                    self.detector = DOWN
                    self.pulse_start = now
            elif now >= self.period / 2 and not controls.clamp:
                self.lookback = (now, self.filter.v1, self.filter.v2, self.remaining, controls)
        return edges, closed

    def advance(self, controls):
        comparing = bool(controls.cp_en) and not controls.pfd_rst
        currents = self.currents(controls, comparing)

        # The detector is released on a falling reference edge, so an fb edge in the second half of the
        # cycle before its first compare already starts a down pulse. That half cycle is run again.
        if comparing and not self.comparing and self.lookback is not None and not controls.clamp:
            when, self.filter.v1, self.filter.v2, self.remaining, before = self.lookback
            self.detector = DOWN
            self.pulse_start = when
            self.run(before, when, True, currents)
            self.pulse_start -= self.period
        self.lookback = None
        self.comparing = comparing

        if controls.clamp:
            self.filter.v2 = self.vmid
            if not controls.hold:
                self.filter.v1 = self.vmid
        if not controls.div_rst_n:
            self.remaining = None
        elif self.remaining is None and controls.osc_en:
            self.remaining = 1.0
        if not comparing:
            self.detector = IDLE

        early = late = False
        phase_error = None

        # the reference edge
        if comparing:
            if self.detector == DOWN:
                phase_error = self.pulse_start
                early = -phase_error > self.flag_threshold_s
                self.detector = IDLE
            elif self.detector == UP:
                late = True
            else:
                self.detector = UP
                self.pulse_start = 0.0

        edges, closed = self.run(controls, 0.0, comparing, currents)
        if closed:
            phase_error = closed[0]
            late = late or max(closed) > self.flag_threshold_s

        if comparing:
            if self.detector == UP and self.period - self.pulse_start > self.flag_threshold_s:
                late = True
            self.pulse_start -= self.period
        return Cycle(fb_edges=edges, early=early, late=late, phase_error_s=phase_error,
                     vctrl=self.filter.v2, frequency_hz=self.frequency(controls), c1_voltage=self.filter.v1)


@dataclass
class Controls:
    band: int = 0
    range_code: int = 0
    icp: int = 8
    ndiv: int = 10
    cp_en: bool = True
    clamp: bool = False
    hold: bool = False
    osc_en: bool = True
    div_rst_n: bool = True
    pfd_rst: bool = False


def linear_core(parameters, frequency_error_hz=0.0, vctrl=None, flag_threshold_s=100e-12):
    """A Core whose one band follows f_lock_band + frequency error + Kvco (v - vmid)."""
    def tuning(range_code, band_code, v):
        return parameters.f_lock_band_hz + frequency_error_hz + parameters.kvco_hz_per_v * (v - parameters.vmid)

    def pump_current(range_code, icp_code):
        return parameters.icp_a

    vctrl = parameters.vlock if vctrl is None else vctrl
    return Core(tuning, pump_current, parameters.r, parameters.c1, parameters.c2, parameters.r_hold,
                parameters.vmid, flag_threshold_s=flag_threshold_s, reference_hz=parameters.reference_hz,
                vctrl=vctrl, c1_voltage=vctrl)


def phase_response(parameters, start_error_s, cycles, frequency_error_hz=0.0):
    """fb - ref (s) of each compared reference edge, the first being start_error_s, from vctrl at the lock point.

    The ring runs frequency_error_hz above N fref at the lock point. A cycle whose pair does not close
    inside it (a ring more than a reference period off) gives NaN.
    """
    if not np.isfinite(start_error_s) or abs(start_error_s) >= 0.5 / parameters.reference_hz:
        raise ValueError(f"start error must be under half a reference period, not {start_error_s!r}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    core = linear_core(parameters, frequency_error_hz)
    controls = Controls(ndiv=parameters.half_n)
    n = parameters.n
    current = parameters.icp_a

    # place the divider so that the first compared fb edge lands start_error_s from the reference edge
    if start_error_s >= 0:
        core.remaining = core.ring_cycles(controls, current, start_error_s, False)
    else:
        lead = -start_error_s
        core.remaining = n - core.ring_cycles(controls, -current, lead, False)
        core.settle(-current, lead, False)
        core.detector = DOWN
        core.pulse_start = start_error_s

    errors = np.empty(int(cycles))
    for index in range(int(cycles)):
        result = core.advance(controls)
        errors[index] = np.nan if result.phase_error_s is None else result.phase_error_s
    return errors
