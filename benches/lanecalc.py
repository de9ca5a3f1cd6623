"""Arithmetic of the lane: pulse responses, the lock-phase relation, launch times, eye and margins, alignment, balance."""
import numpy as np

from spice import crossings


def bulk_delay(freqs, response):
    """Delay of the response's linear phase: the median group delay over steps under 100 MHz, refined by a
    magnitude-weighted fit of the phase left once that delay is out."""
    freqs, response = np.asarray(freqs, dtype=float), np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    heard = magnitude > 0.01 * magnitude.max()
    # steps under 100 MHz turn by under 180 degrees for any delay under 5 ns
    fine = (np.diff(freqs) < 100e6) & heard[:-1] & heard[1:]
    if fine.sum() < 3:
        raise ValueError("no steps under 100 MHz to take the delay from")
    turn = np.angle(response[1:][fine] * np.conj(response[:-1][fine]))
    delay = float(np.median(-turn / (2 * np.pi * np.diff(freqs)[fine])))
    residual = np.unwrap(np.angle(response * np.exp(2j * np.pi * freqs * delay)))
    weight = magnitude * heard
    slope = np.sum(weight * freqs * (residual - np.average(residual, weights=weight))) / np.sum(
        weight * (freqs - np.average(freqs, weights=weight)) ** 2)
    return delay - slope / (2 * np.pi)


def pulse_from_ac(freqs, response, ui, edge, step=0.25e-12, span=16e-9, resolved=np.radians(30)):
    """Response to one UI pulse (1 V, trapezoid with 10-90 % edge time edge) from a transfer function sampled on freqs.

    The bulk delay comes out before any interpolation: with the channel's 1 ns in it the phase turns
    by about 110 degrees between points 296 MHz apart (40 a decade near 5 GHz), and real and
    imaginary parts interpolated there lost 7 to 12 % of the pulse peak. What remains is interpolated
    in magnitude and phase, and must turn by at most `resolved` between points where it is heard. The
    span is long enough that the pulse's tail does not wrap round onto its start.
    """
    freqs, response = np.asarray(freqs, dtype=float), np.asarray(response, dtype=complex)
    if len(freqs) < 10 or len(freqs) != len(response) or not np.all(np.diff(freqs) > 0):
        raise ValueError("the response needs ten or more points at rising frequencies")
    if not np.all(np.isfinite(response)) or not np.any(response):
        raise ValueError("the response is not finite or all zero")
    delay = bulk_delay(freqs, response)
    residual = response * np.exp(2j * np.pi * freqs * delay)
    phase = np.unwrap(np.angle(residual))
    magnitude = np.abs(residual)
    heard = magnitude > 0.01 * magnitude.max()
    turn = np.abs(np.diff(phase))[heard[:-1] & heard[1:]]
    if turn.size and turn.max() > resolved:
        raise ValueError(f"the sweep does not resolve the response once its delay ({delay * 1e12:.1f} ps) is out: "
                         f"{np.degrees(turn.max()):.0f} degrees between points")
    count = int(round(span / step))
    grid = np.fft.rfftfreq(count, step)
    h = (np.interp(grid, freqs, magnitude, right=0.0) * np.exp(1j * np.interp(grid, freqs, phase))
         * np.exp(-2j * np.pi * grid * delay))
    rise = edge / 0.8
    # trapezoid: rectangle of width ui convolved with a rectangle of width rise
    spectrum = ui * np.sinc(grid * ui) * np.sinc(grid * rise) * np.exp(-1j * np.pi * grid * (ui + rise))
    time = np.arange(count) * step
    return time, np.fft.irfft(h * spectrum, count) / step


def eye_centre(time, pulse, ui):
    """Sampling offset after launch and inner eye height of one pulse response (cursor less every other cursor)."""
    best = (-np.inf, 0.0)
    period = len(time)
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    for start in range(per_ui):
        cursors = pulse[start::per_ui][:period // per_ui]
        main = int(np.argmax(cursors))
        inner = cursors[main] - (np.sum(np.abs(cursors)) - abs(cursors[main]))
        if inner > best[0]:
            best = (inner, time[start + main * per_ui])
    return best[1], best[0]


def lock_offset(time, pulse, lo_i, lo_q, ui, mixer_delay):
    """Launch offsets tau in [0, 2 ui) at which the I and Q products of one pulse are equal and of one sign.

    lo_i, lo_q: functions of time (the LO waveforms at the mixers, either period 2 ui). The
    baseband of a pulse launched at tau is a(tau) = integral h(t - tau - mixer_delay) lo_i(t) dt,
    b likewise with lo_q; the loop locks u = a + jb at pi/4 (mod pi), so a = b.
    """
    taus = np.arange(0.0, 2 * ui, 0.05e-12)
    step = time[1] - time[0]
    a = np.array([np.sum(pulse * lo_i(time + tau + mixer_delay)) * step for tau in taus])
    b = np.array([np.sum(pulse * lo_q(time + tau + mixer_delay)) * step for tau in taus])
    d = a - b
    found = []
    for k in range(len(taus) - 1):
        if d[k] == 0 or d[k] * d[k + 1] < 0:
            x = taus[k] + (taus[k + 1] - taus[k]) * d[k] / (d[k] - d[k + 1])
            if a[k] * b[k] > 0 and abs(a[k]) > 0.2 * np.max(np.abs(a)):
                found.append(x)
    return found, taus, a, b


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def inner_eye(values, bits):
    """Least one less largest zero, in the unit of values; negative when closed."""
    values, bits = np.asarray(values), np.asarray(bits)
    if not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("the eye needs ones and zeros")
    return values[bits == 1].min() - values[bits == 0].max()


def edge_time(edges, index):
    """Time of CK edge number index (fractional allowed) on measured rising edges, linear between them.

    Beyond the measured edges the first or last ten periods are extended at their mean period.
    """
    edges, index = np.asarray(edges, dtype=float), np.asarray(index, dtype=float)
    if edges.size < 11 or np.any(np.diff(edges) <= 0):
        raise ValueError("at least 11 increasing CK edges are needed")
    last = edges.size - 1
    inside = np.interp(index, np.arange(edges.size), edges)
    before = edges[0] + index * (edges[10] - edges[0]) / 10
    after = edges[-1] + (index - last) * (edges[-1] - edges[-11]) / 10
    return np.where(index < 0, before, np.where(index > last, after, inside))


def launch_times(edges, lead, count, earliest):
    """Launch time of each of count bits: bit n leaves lead before CK edge h0 + n / 2, h0 the first half index
    whose launch comes at or after earliest. Odd half indices fall midway between two rising edges, so the
    bits follow the CK's own drift and the fall sampler keeps the CK's duty error."""
    halves = np.arange(-4 * count, 4 * count) / 2
    times = edge_time(edges, halves) - lead
    first = int(np.argmax(times >= earliest))
    if times[first] < earliest:
        raise ValueError("no launch after the earliest time")
    return edge_time(edges, halves[first] + np.arange(count) / 2) - lead


def ck_drift(reference, edges, start, stop):
    """Largest distance of the CK edges in [start, stop) from the nearest reference edge (pass 1's own)."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise ValueError("no CK edge in the window")
    if reference.size < 2 or reference[0] > start or reference[-1] < stop - (reference[-1] - reference[-2]):
        raise ValueError("the reference edges do not span the window")
    after = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    return float(np.max(np.minimum(np.abs(edges - reference[after - 1]), np.abs(edges - reference[after]))))


def eye_margins(time, signal, instants, bits, reach, resolution=0.25e-12):
    """How far every sampling instant can move earlier and later together before the inner eye closes: (early, late).

    The eye closes at the least shift with an inner eye of zero or less, found on a grid of resolution and
    then by bisection. Both are zero when the eye is closed at the instants themselves.
    """
    instants, bits = np.asarray(instants, dtype=float), np.asarray(bits)
    if instants.size != bits.size or instants.size == 0:
        raise ValueError("one bit is needed for every instant")
    if instants.min() - reach < time[0] or instants.max() + reach > time[-1]:
        raise ValueError("the instants moved by the reach leave the waveform")

    def is_open(shift):
        return inner_eye(sample(time, signal, instants + shift), bits) > 0

    if not is_open(0.0):
        return 0.0, 0.0
    margins = []
    for sign in (-1, 1):
        inside = 0.0
        for shift in np.arange(resolution, reach + resolution / 2, resolution):
            if not is_open(sign * shift):
                closed = shift
                break
            inside = shift
        else:
            raise ValueError(f"the eye stays open over {reach * 1e12:.0f} ps")
        for _ in range(12):
            middle = (inside + closed) / 2
            inside, closed = (middle, closed) if is_open(sign * middle) else (inside, middle)
        margins.append(inside)
    return margins[0], margins[1]


def baseband_rms(a, b):
    """sqrt((var(a) + var(b)) / 2) of the two baseband signals on one time grid."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if a.size < 2 or a.size != b.size or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a and b need the same number of finite samples")
    return float(np.sqrt((np.var(a) + np.var(b)) / 2))


def align(received, sent, period=127):
    """Best start in the repeating sent pattern for a received run: (start, errors, next best errors)."""
    received = np.asarray(received, dtype=int)
    if received.size == 0:
        raise ValueError("nothing received")
    scores = []
    for start in range(period):
        expected = sent[(start + np.arange(received.size)) % period]
        scores.append(int(np.sum(expected != received)))
    order = np.argsort(scores, kind="stable")
    return int(order[0]), scores[order[0]], scores[order[1]]


def pd_balance(a, b, vref):
    """Mean of sgn(a - b) sgn(a + b) over samples outside the dead zone (dropped only where |a| and |b| are both under vref)."""
    a, b = np.asarray(a), np.asarray(b)
    kept = (np.abs(a) >= vref) | (np.abs(b) >= vref)
    if kept.sum() == 0:
        raise ValueError("every sample lies in the dead zone")
    return float(np.mean(np.sign(a[kept] - b[kept]) * np.sign(a[kept] + b[kept]))), int(kept.sum())


def phase_of(a, b):
    """Angle of u = a + jb, mod pi, from the mean of u squared (radians in [0, pi))."""
    u = np.asarray(a) + 1j * np.asarray(b)
    return float(np.angle(np.mean(u * u)) / 2 % np.pi)


def integral(time, signal):
    """Trapezoidal integral over the given samples."""
    time, signal = np.asarray(time), np.asarray(signal)
    return float(np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time)))


def conversion_delay(measured, ideal, frequency):
    """Net RF-path delay of a mixer from its DC output at RF phases 0 and 90 deg.

    measured and ideal are pairs (a at phase 0, a at phase 90 deg) of the real output and
    of the ideal product of the waveforms at its pins; a(phi) = K cos(phi - theta), and a
    delay tau adds omega tau to theta. A sign flip of the output is one UI, so the delay
    is given mod half an LO period.
    """
    omega = 2 * np.pi * frequency
    theta = np.arctan2(measured[1], measured[0]) - np.arctan2(ideal[1], ideal[0])
    return wrap(theta / omega, 0.5 / frequency)
