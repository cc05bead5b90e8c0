"""Edge-by-edge model of the PUDIX loop, driven from the measured block figures."""

import copy
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

RATIO = 16
FB4_RATIO = 2
GRID_VOLTS = 0.5e-3
# Sub-steps of the ring phase. The ring gain is linearised over each one, and vctrl moves by well under
# a millivolt in 0.5 ns even with a pump held on.
MAX_STEP = 0.5e-9


class ModelError(RuntimeError):
    """A loop model asked to do what it can't, or a loop that did not behave as it must for a measurement."""


@dataclass(frozen=True)
class Controls:
    band: int = 8
    trim: int = 4
    cp_en: bool = True
    force: bool = False
    vsel: int = 0
    pon: bool = True


@dataclass(frozen=True)
class Cycle:
    fb4_toggles: list
    div_edges: list
    vctrl: float
    vc1: float
    frequency: float
    phase_error: float | None


def filter_step(vctrl, vc1, current, time, r1, c1, c2):
    """vctrl and vc1 after a constant current into vctrl for a time, exactly."""
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    charge = c2 * vctrl + c1 * vc1 + current * time
    settled = current * tau / c2
    across = settled + (vctrl - vc1 - settled) * math.exp(-time / tau)
    return (charge + c1 * across) / total, (charge - c2 * across) / total


def _rise(time, tau):
    return -math.expm1(-time / tau)


class _Pulse:
    """One pump current pulse, on from `on` until `off` (which stays infinite until the reset is known)."""

    __slots__ = ("on", "off", "current")

    def __init__(self, on, current, off=math.inf):
        self.on, self.off, self.current = on, off, current


class Loop:
    def __init__(self, blocks, band=8, trim=4, vctrl=None, vc1=None, ring_phase=0.0):
        self.blocks = blocks
        self.controls = Controls(band=band, trim=trim)
        self.vctrl = blocks.vmid if vctrl is None else float(vctrl)
        self.vc1 = self.vctrl if vc1 is None else float(vc1)
        self.vring = self.vctrl
        self.time = None
        self.frequency_scale = 1.0
        self.frequency_shift = 0.0
        self.frequency_override = None

        # Divider: FB4 toggles at every second ring cycle, DIV rises at every eighth toggle
        self.phase = float(ring_phase) % RATIO
        self.next_toggle = FB4_RATIO * (math.floor(self.phase / FB4_RATIO) + 1)
        self.toggle_index = round(self.next_toggle / FB4_RATIO) % (RATIO // FB4_RATIO)
        self.fb4 = 1 if math.floor(self.phase / FB4_RATIO) % 2 == 0 else 0
        self._divider_phase = None

        # Detector
        self._clear_detector()

    # Block tables

    @property
    def blocks(self):
        return self._blocks

    @blocks.setter
    def blocks(self, blocks):
        self._blocks = blocks
        self._tau = blocks.r1 * blocks.c1 * blocks.c2 / (blocks.c1 + blocks.c2)
        self._tau_ring = 1 / (2 * math.pi * blocks.v2i_pole_hz)
        if abs(self._tau - self._tau_ring) < 1e-3 * self._tau:
            self._tau_ring *= 1.002

        # Ring table on a fine grid, monotonic between the benched points and linear past them
        grid = np.arange(0.0, blocks.vdd + GRID_VOLTS, GRID_VOLTS)
        inside = np.clip(grid, blocks.vctrl[0], blocks.vctrl[-1])
        tables = []
        for row in blocks.freq:
            curve = PchipInterpolator(blocks.vctrl, row)
            slope = curve.derivative()(inside)
            freq = curve(inside) + slope * (grid - inside)
            freq = np.maximum(freq, 0.05 * row[0])
            tables.append((freq.tolist(), slope.tolist()))
        self._grid = len(grid)
        self._rings = tables
        self._charge = PchipInterpolator(blocks.charge_error, blocks.charge)
        self._charge_slope = self._charge.derivative()

    def ring(self, band, vring):
        """Ring frequency and its slope at an equivalent control voltage, before scale and override."""
        position = vring / GRID_VOLTS
        index = min(max(int(position), 0), self._grid - 2)
        weight = position - index
        freq, slope = self._rings[band]
        return (freq[index] + weight * (freq[index + 1] - freq[index]),
                slope[index] + weight * (slope[index + 1] - slope[index]))

    def frequency(self, band=None, vring=None):
        """Present ring frequency, with the scale, shift and override knobs."""
        if self.frequency_override is not None:
            return float(self.frequency_override)
        band = self.controls.band if band is None else band
        vring = self.vring if vring is None else vring
        return self.frequency_scale * self.ring(band, vring)[0] + self.frequency_shift

    def charge(self, error, trim):
        """Net pump charge of one detector event at a phase error, at a trim code."""
        blocks = self.blocks
        low, high = blocks.charge_error[0], blocks.charge_error[-1]
        scale = blocks.icp[trim] / blocks.icp[blocks.charge_trim]
        if error < low:
            charge = float(self._charge(low)) + blocks.icp[blocks.charge_trim] * (error - low)
        elif error > high:
            charge = float(self._charge(high)) + blocks.icp[blocks.charge_trim] * (error - high)
        else:
            charge = float(self._charge(error))
        return charge * scale

    def copy(self):
        """An independent loop in the same state, sharing the block tables."""
        copy_of = {id(pulse): _Pulse(pulse.on, pulse.current, pulse.off) for pulse in self.pulses}
        twin = copy.copy(self)
        twin.pulses = list(copy_of.values())
        twin.up_pulse = copy_of.get(id(self.up_pulse))
        twin.dn_pulse = copy_of.get(id(self.dn_pulse))
        return twin

    def set_divider_phase(self, fraction):
        """Place the next DIV edge a fraction of a reference period after the next REF edge.

        A negative fraction (down to -1) starts the next cycle as if the last DIV edge had come that much
        before the REF edge, with DN on since then, which is how a loop in lock with DIV leading begins.
        """
        fraction = float(fraction)
        if not -1 < fraction < 1:
            raise ModelError(f"divider phase {fraction} is not within -1 to 1")
        self._divider_phase = fraction

    # Detector and pump

    def _clear_detector(self):
        self.up_set = self.dn_set = self.reset_at = None
        self.up_pulse = self.dn_pulse = None
        self.pulses = []

    def _edge(self, time, reference):
        """A REF or DIV edge at the detector. Returns the phase error when it pairs the two."""
        if not self.controls.pon or self.reset_at is not None:
            return None
        blocks = self.blocks
        icp = blocks.icp[self.controls.trim]
        if reference and self.up_set is None:
            self.up_set = time
            self.up_pulse = _Pulse(time + max(-blocks.skew, 0.0), icp)
            self.pulses.append(self.up_pulse)
        elif not reference and self.dn_set is None:
            self.dn_set = time
            self.dn_pulse = _Pulse(time + max(blocks.skew, 0.0), -icp)
            self.pulses.append(self.dn_pulse)
        if self.up_set is None or self.dn_set is None:
            return None

        # Both set: the concurrent reset ends both pulses. The curve's charge beyond icp times the error
        # (mismatch and the reset's own charge) is spread over the time both currents flow.
        error = self.dn_set - self.up_set
        self.reset_at = max(self.up_set, self.dn_set) + blocks.reset
        up, dn = self.up_pulse, self.dn_pulse
        up.off = self.reset_at + max(-blocks.skew, 0.0)
        dn.off = self.reset_at + max(blocks.skew, 0.0)
        start, end = max(up.on, dn.on), max(up.off, dn.off)
        extra = self.charge(error, self.controls.trim) - icp * error
        self.pulses.append(_Pulse(start, extra / (end - start), end))
        return error

    def _pump(self, time):
        """Pump current from `time` and the next time it changes."""
        current, change = 0.0, math.inf
        for pulse in self.pulses:
            if pulse.on <= time < pulse.off:
                current += pulse.current
                change = min(change, pulse.off)
            elif pulse.on > time:
                change = min(change, pulse.on)
        if self.reset_at is not None and self.reset_at > time:
            change = min(change, self.reset_at)
        return (current if self.controls.cp_en else 0.0), change

    # Filter, V2I and ring

    def _phase_within(self, step, start, slope, vring, linear, settle, vctrl):
        """Ring phase gained after `step` into a sub-step with vctrl = vctrl + linear t + settle (1 - e^(-t/tau))."""
        tau, pole = self._tau, self._tau_ring
        ring_rise, filter_rise = _rise(step, pole), _rise(step, tau)
        area = ((vctrl - vring) * (step - pole * ring_rise)
                + linear * (step * step / 2 - pole * (step - pole * ring_rise))
                + settle * (step - pole * ring_rise - tau / (tau - pole) * (tau * filter_rise - pole * ring_rise)))
        return start * step + slope * area

    def _vring_within(self, step, vring, linear, settle, vctrl):
        tau, pole = self._tau, self._tau_ring
        return (vctrl + (vring - vctrl) * math.exp(-step / pole)
                + linear * (step - pole * _rise(step, pole))
                + settle * (_rise(step, pole) - tau / (tau - pole) * (math.exp(-step / tau) - math.exp(-step / pole))))

    def _advance(self, stop, current, toggles):
        """Move the analog state to `stop` with a constant pump current. Returns a DIV edge time met on the way."""
        blocks = self.blocks
        controls = self.controls
        total = blocks.c1 + blocks.c2
        while self.time < stop:
            step = min(stop - self.time, MAX_STEP)

            # Filter input over the sub-step. At a rail the pump has no headroom left, so vctrl stays
            # there and only C1 follows it through R1.
            inflow = current + blocks.leak
            if controls.force:
                self.vctrl = self.vc1 = blocks.level(controls.vsel)
            railed = controls.force or (self.vctrl <= 0 and inflow < 0) or (self.vctrl >= blocks.vdd and inflow > 0)
            if railed:
                linear = settle = 0.0
            else:
                settled = inflow * self._tau / blocks.c2
                linear = inflow / total
                settle = blocks.c1 / total * (settled - (self.vctrl - self.vc1))

                # Shorten a sub-step that would carry vctrl past a rail, so that it stops there
                while step > 1e-12 and not 0 <= self.vctrl + linear * step + settle * _rise(step, self._tau) <= blocks.vdd:
                    step /= 2

            # Ring frequency, linearised at the sub-step's start
            if self.frequency_override is not None:
                start, slope = float(self.frequency_override), 0.0
            else:
                start, slope = self.ring(controls.band, self.vring)
                start, slope = start * self.frequency_scale + self.frequency_shift, slope * self.frequency_scale
            args = (self.vring, linear, settle, self.vctrl)
            gained = self._phase_within(step, start, slope, *args)

            # Divider edges within the sub-step
            edge = None
            while self.phase + gained >= self.next_toggle:
                offset = self._solve(self.next_toggle - self.phase, step, gained, start, slope, args)
                frequency = start + slope * (self._vring_within(offset, *args) - self.vring)
                self.next_toggle += FB4_RATIO
                if frequency > blocks.divider_max_hz:
                    continue
                self.fb4 ^= 1
                toggles.append((self.time + offset, self.fb4))
                self.toggle_index = (self.toggle_index + 1) % (RATIO // FB4_RATIO)
                if self.toggle_index == 1:
                    edge = offset
                    break
            if edge is not None:
                step = edge
                gained = self._phase_within(step, start, slope, *args)

            # State at the end of the sub-step
            self.phase += gained
            self.vring = self._vring_within(step, *args)
            if railed:
                self.vc1 = self.vctrl + (self.vc1 - self.vctrl) * math.exp(-step / (blocks.r1 * blocks.c1))
            else:
                self.vctrl, self.vc1 = filter_step(self.vctrl, self.vc1, inflow, step, blocks.r1, blocks.c1, blocks.c2)
                self.vctrl = min(max(self.vctrl, 0.0), blocks.vdd)
            self.time = stop if step == stop - self.time else self.time + step
            if edge is not None:
                return self.time
        return None

    def _solve(self, target, step, gained, start, slope, args):
        """Time into the sub-step at which the ring has gained `target` cycles."""
        offset = step * target / gained
        for _ in range(30):
            value = self._phase_within(offset, start, slope, *args) - target
            rate = start + slope * (self._vring_within(offset, *args) - self.vring)
            change = value / rate
            offset = min(max(offset - change, 0.0), step)
            if abs(change) < 1e-18:
                break
        return offset

    # Reference cycle

    def cycle(self, t0, t1, controls):
        """Run from the REF edge at t0 (seen by the detector) to the next REF edge at t1 (not included)."""
        t0, t1 = float(t0), float(t1)
        if not t1 > t0:
            raise ModelError(f"reference interval {t0} to {t1} is empty")
        if controls.band not in range(16) or controls.trim not in range(8) or controls.vsel not in range(4):
            raise ModelError(f"band {controls.band} or trim {controls.trim} out of range")
        if self.time is None:
            self.time = t0
        if abs(t0 - self.time) > 1e-15:
            raise ModelError(f"REF edge at {t0} s does not follow on from the model time {self.time} s")
        self.time = t0
        self.controls = controls
        if not controls.pon:
            self._clear_detector()

        # A DIV edge placed before this REF edge is taken as already seen
        fraction, self._divider_phase = self._divider_phase, None
        if fraction is not None and fraction < 0:
            self._divider_seen(t0 + fraction * (t1 - t0))

        toggles, edges = [], []
        error = self._edge(t0, reference=True)
        if fraction is not None and fraction >= 0:
            self._place_divider(t0 + fraction * (t1 - t0))

        error = self._run(t1, toggles, edges, error)
        return Cycle(toggles, edges, float(self.vctrl), float(self.vc1), float(self.frequency()), error)

    def _run(self, stop, toggles, edges, error):
        while self.time < stop:
            self._release()
            self.pulses = [pulse for pulse in self.pulses if pulse.off > self.time]
            current, change = self._pump(self.time)
            edge = self._advance(min(stop, change), current, toggles)
            if edge is not None:
                edges.append(edge)
                paired = self._edge(edge, reference=False)
                if paired is not None:
                    error = paired
        self._release()
        return error

    def _release(self):
        """End the detector's reset once its width has passed."""
        if self.reset_at is not None and self.reset_at <= self.time:
            self.up_set = self.dn_set = self.reset_at = None
            self.up_pulse = self.dn_pulse = None

    def _divider_seen(self, when):
        """Start with the last DIV edge at `when`, before the model time: DN on, the divider part way on."""
        blocks = self.blocks
        if self.controls.pon and self.reset_at is None and self.dn_set is None:
            self.dn_set = when
            self.dn_pulse = _Pulse(when + max(blocks.skew, 0.0), -blocks.icp[self.controls.trim])
            self.pulses.append(self.dn_pulse)
            if self.controls.cp_en and not self.controls.force:
                self.vctrl += self.dn_pulse.current * max(self.time - self.dn_pulse.on, 0.0) / blocks.c2
        ahead = RATIO - self.frequency() * (self.time - when)
        toggles = math.floor(ahead / FB4_RATIO)
        self.next_toggle = self.phase + ahead - FB4_RATIO * toggles
        self.toggle_index = (-toggles) % (RATIO // FB4_RATIO)

    def _place_divider(self, when):
        """Set the divider so that its next DIV edge falls at `when`.

        A copy of the loop with its divider stopped finds the ring phase at that time, because the
        frequency can move within the cycle (for example just after a force level changes).
        """
        trial = self.copy()
        trial.next_toggle = math.inf
        trial._run(when, [], [], None)

        ahead = trial.phase - self.phase
        toggles = math.floor(ahead / FB4_RATIO)
        self.next_toggle = trial.phase - FB4_RATIO * toggles
        self.toggle_index = (-toggles) % (RATIO // FB4_RATIO)


# Lock and small-signal measurements

@dataclass
class Lock:
    loop: Loop
    time: float
    fref_hz: float
    controls: Controls
    phase_offset: float


@dataclass(frozen=True)
class Transfer:
    freqs: np.ndarray
    h: np.ndarray

    def __call__(self, frequency):
        """H at any frequency: interpolated in log frequency between the samples, with 1 - H falling
        as f^2 below them (type II) and the last segment carried on above them."""
        frequency = float(frequency)
        if not frequency > 0:
            raise ModelError(f"transfer asked at {frequency} Hz")
        logs = np.log(self.freqs)
        error = 1 - self.h
        if frequency <= self.freqs[0]:
            return complex(1 - error[0] * (frequency / self.freqs[0]) ** 2)
        index = min(int(np.searchsorted(self.freqs, frequency)), self.freqs.size - 1)
        fraction = (math.log(frequency) - logs[index - 1]) / (logs[index] - logs[index - 1])
        magnitude = np.log(np.abs(self.h[index - 1:index + 1]))
        phase = np.unwrap(np.angle(self.h[index - 1:index + 1]))
        value = magnitude[0] + fraction * (magnitude[1] - magnitude[0])
        angle = phase[0] + fraction * (phase[1] - phase[0])
        return complex(np.exp(value + 1j * angle))


def tone_frequencies(fref_hz, low, high, count, record=2048):
    """Up to `count` distinct record bins, spaced near-geometrically from low to high."""
    bins = np.unique(np.rint(np.geomspace(low, high, count) * record / fref_hz).astype(int))
    bins = bins[(bins >= 1) & (bins < record // 2)]
    return bins * fref_hz / record


def lock_voltage(blocks, band, fref_hz):
    """Control voltage at which the band runs at RATIO times the reference, from the ring table."""
    target = RATIO * fref_hz
    row = blocks.freq[band]
    if not row[0] <= target <= row[-1]:
        raise ModelError(f"band {band} spans {row[0] / 1e9:.3f} to {row[-1] / 1e9:.3f} GHz, "
                         f"not {target / 1e9:.3f} GHz")
    curve = PchipInterpolator(blocks.vctrl, row)
    low, high = blocks.vctrl[0], blocks.vctrl[-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(middle) < target else (low, middle)
    return (low + high) / 2


@dataclass(frozen=True)
class Room:
    percent: float
    target_hz: float
    low_hz: float
    high_hz: float


def band_room(blocks, band, fref_hz, low, high, shift_hz=0.0):
    """Room of a band locked at RATIO times the reference: the distance to the nearer end of the band's reach
    with vctrl from low to high, in % of the output frequency, negative outside it. shift_hz moves the ring as
    a supply drift does, on the model's own ring table."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < len(blocks.freq):
        raise ModelError(f"band {band!r} is not a band of the block figures")
    numbers = {"reference": fref_hz, "low": low, "high": high, "shift": shift_hz}
    for name, value in numbers.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not math.isfinite(value):
            raise ModelError(f"{name} {value!r} is not a finite number")
    if not fref_hz > 0:
        raise ModelError(f"reference {fref_hz!r} Hz is not positive")
    if not 0 <= low < high <= blocks.vdd:
        raise ModelError(f"control range {low!r} to {high!r} V does not lie within 0 to {blocks.vdd:g} V")

    loop = Loop(blocks, band=int(band))
    loop.frequency_shift = float(shift_hz)
    target = RATIO * float(fref_hz)
    bottom, top = loop.frequency(int(band), float(low)), loop.frequency(int(band), float(high))
    return Room(min(target - bottom, top - target) / target * 100, target, bottom, top)


def static_phase_offset(blocks, trim, fref_hz):
    """Phase error at which the pump's charge cancels a reference period of leakage."""
    loop = Loop(blocks)
    balance = lambda error: loop.charge(error, trim) + blocks.leak / fref_hz
    low, high = blocks.charge_error[0], blocks.charge_error[-1]
    if balance(low) > 0 or balance(high) < 0:
        raise ModelError("the pump charge cannot balance the leakage within the charge curve")
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if balance(middle) < 0 else (low, middle)
    return (low + high) / 2


def settle(blocks, band, trim, fref_hz, vctrl=None, vc1=None, cycles=600, drift_s=0.01e-12):
    """A loop run into lock from a voltage (the lock voltage by default) with DIV at the static offset.

    The phase error must move by less than drift_s over the last 20 cycles, or ModelError is raised.
    """
    period = 1 / fref_hz
    vctrl = lock_voltage(blocks, band, fref_hz) if vctrl is None else vctrl
    offset = static_phase_offset(blocks, trim, fref_hz)
    loop = Loop(blocks, band=band, trim=trim, vctrl=vctrl, vc1=vctrl if vc1 is None else vc1)
    controls = Controls(band=band, trim=trim)
    loop.set_divider_phase(offset / period)
    errors = []
    time = 0.0
    for _ in range(cycles):
        out = loop.cycle(time, time + period, controls)
        time += period
        errors.append(out.phase_error)
    last = errors[-20:]
    if None in last or max(last) - min(last) > drift_s:
        raise ModelError(f"band {band} trim {trim} is not in lock after {cycles} cycles")
    return Lock(loop, time, fref_hz, controls, float(np.mean(last)))


def run_reference(lock, shifts):
    """Run a copy of a locked loop with its REF edges moved by `shifts` (the first must be 0).

    Returns the phase error paired with each REF edge.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or shifts.size < 1 or shifts[0] != 0:
        raise ModelError("REF shifts must be a series that starts at 0")
    loop = lock.loop.copy()
    period = 1 / lock.fref_hz
    edges = lock.time + period * np.arange(shifts.size + 1) + np.append(shifts, shifts[-1])
    errors = np.empty(shifts.size)
    for index in range(shifts.size):
        out = loop.cycle(edges[index], edges[index + 1], lock.controls)
        if out.phase_error is None:
            raise ModelError(f"no DIV edge paired with REF edge {index}: the loop is out of lock")
        errors[index] = out.phase_error
    return errors


def transfer(lock, freqs, amplitude=0.2e-12, record=2048, lead=400):
    """Closed-loop phase transfer from REF to DIV by a small multi-tone phase modulation of REF.

    Each frequency is moved to the nearest bin of the record, and those frequencies are returned.
    """
    freqs = np.asarray(freqs, dtype=float)
    bins = np.unique(np.rint(freqs * record / lock.fref_hz).astype(int))
    if bins.size != freqs.size or bins[0] < 1 or bins[-1] >= record // 2:
        raise ModelError("the frequencies do not fall on distinct bins below half the reference")

    # Schroeder phases keep the peak of the sum near its rms
    count = np.arange(bins.size)
    phases = -np.pi * count * (count + 1) / bins.size
    cycles = np.arange(lead + record)
    shifts = amplitude * np.sin(2 * np.pi * np.outer(cycles, bins) / record + phases).sum(axis=1)
    shifts *= np.clip(cycles / (lead / 2), 0, 1)

    errors = run_reference(lock, shifts)
    output = errors[lead:] + shifts[lead:] - lock.phase_offset
    reference = shifts[lead:]
    basis = np.exp(-2j * np.pi * np.outer(np.arange(record), bins) / record)
    return Transfer(bins * lock.fref_hz / record, (output @ basis) / (reference @ basis))


def step_response(lock, step_s, cycles):
    """Per-cycle phase error (t_div - t_ref) after REF moves early by step_s, from a locked loop.

    The first value is the error at the first moved edge, so it is near the offset plus step_s.
    """
    shifts = np.full(cycles + 1, -float(step_s))
    shifts[0] = 0.0
    return run_reference(lock, shifts)[1:]
