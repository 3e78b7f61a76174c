# Parameter fit of the punch-buffer model

import numpy as np
from scipy.optimize import least_squares

# Specific current of M6, 2 n Kp Ut^2 W/L at W/L = 5120, an estimate for its inversion
M6_SPECIFIC_CURRENT = 0.5e-3

# Load of the testbenches and the precharge level
LOAD_CAP = 4e-12
PRECHARGE = 0.9


# Fit band around the unity-gain frequency. Above five times f_u the replica path and the
# wiring poles that the three-node model leaves out take over, and a wider band trades the
# phase at f_u for them: to 20 f_u the margin at ss_cold fitted 1.7 degrees low, enough
# to push the model's overshoot over the 1 mV band
BAND_BELOW = 1000.0
BAND_ABOVE = 5.0

# Depth of the replica path's fit band, as a fraction of its low-frequency transconductance
REPLICA_DEPTH = 0.1


# Starting values of the pair pole for the loop fit, as fractions of a unity-gain period
START_PAIR_POLE = (0.05, 0.01)

# Parameters that the loop fit gives, named as model_nodes takes them
STAGE_PARAMETERS = ("gm1", "c1", "c_out", "g1", "g2", "tau_pair", "c_gate", "c_gd")

# Stray capacitances that a corner may not need. With the band to 20 f_u the fit at
# ss_cold put all of OUT's extra load in c_out and none between STG1 and OUT; to 5 f_u
# every sign-off corner fits both above their floors
VANISHING_CAPACITANCES = ("c_out", "c_gd")


class FitError(ValueError):
    """A record from which a model parameter cannot be fitted."""


def crossing(time, signal, level, rising, after=None):
    """Return the first instant after 'after' that signal crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = 0 if after is None else np.searchsorted(time, after, side="right")
    if start >= time.size - 1:
        raise FitError(f"no record left after {after:.4g} s to find a crossing of {level:.4g}")
    before, behind = signal[start:-1], signal[start + 1:]
    if rising:
        found = np.flatnonzero((before < level) & (behind >= level))
    else:
        found = np.flatnonzero((before > level) & (behind <= level))
    if found.size == 0:
        direction = "rises" if rising else "falls"
        raise FitError(f"signal never {direction} through {level:.4g} after the start")
    index = start + found[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_timing(time, enable, kick, vdd):
    """Return the enable edge and the end of KICK, in seconds."""
    edge = crossing(time, enable, vdd / 2, rising=True)
    end = crossing(time, kick, vdd / 2, rising=False, after=edge)
    return edge, end


def settled_rise(time, signal, level, after):
    """Return the instant after which signal rises through level for the last time."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = np.searchsorted(time, after, side="right")
    below = np.flatnonzero(signal[start:] < level)
    if below.size == 0:
        raise FitError(f"signal is already above {level:.4g} at the start")
    index = start + below[-1]
    if index >= time.size - 1:
        raise FitError(f"signal ends below {level:.4g}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# KICK's falling edge couples into the drawn SINK wire for a few ns before it crosses half
# VDD, so M7's current at KICK end is read this long before the crossing.
KICK_LEAD = 10e-9


def sink_ramp(time, sink, edge, final, end=None):
    """Return the delay to half the final sink current and the time on to 88%, in seconds.

    The sink footer closing at the enable edge gives a short spike, so the last rise
    through each level before end, less KICK_LEAD, counts.
    """
    if final <= 0:
        raise FitError(f"final sink current {final:.4g} A is not positive")
    if end is not None:
        kept = np.asarray(time) <= end - KICK_LEAD
        time, sink = np.asarray(time)[kept], np.asarray(sink)[kept]
    half = settled_rise(time, sink, 0.5 * final, edge)
    upper = settled_rise(time, sink, 0.5 * (1 + np.tanh(1.0)) * final, edge)
    if upper <= half:
        raise FitError("sink current reaches 88% before it last passes 50%")
    return half - edge, upper - half


def kick_sink(time, sink, release, lead=KICK_LEAD):
    """Return M7's current just before KICK ends, set by BIAS while BIASR is joined to it."""
    level = np.interp(release - lead, time, sink)
    if not np.isfinite(level) or level <= 0:
        raise FitError(f"sink current at KICK end is {level:.4g} A")
    return float(level)


def sink_curvature(out, sink):
    """Return the curvature of M7's current over OUT's level in the static follower, in A/V^2."""
    out = np.asarray(out, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if out.size < 3 or out.shape != sink.shape or np.ptp(out) <= 0:
        raise FitError("the sink curve needs three OUT levels or more")
    if not (np.all(np.isfinite(sink)) and np.all(sink > 0)):
        raise FitError("the static sink current is not positive at every level")
    return float(np.polyfit(out, sink, 2)[0])


def tail_recovery(time, tail, release, final):
    """Return the tail level at KICK end as a fraction of final, and its recovery time."""
    if final <= 0:
        raise FitError(f"final tail current {final:.4g} A is not positive")
    start = np.interp(release, time, tail)
    fraction = start / final
    if not 0 < fraction <= 1:
        return min(max(fraction, 1e-3), 1.0), 1e-9
    level = start + (1 - np.exp(-1.0)) * (final - start)
    return fraction, max(crossing(time, tail, level, rising=True, after=release) - release, 1e-9)


def release_state(time, out, sink, hold, release, precharge=PRECHARGE, load=LOAD_CAP, lead=1e-9,
                  edge=None):
    """Return the M6 current just before KICK ends and the hold conductance.

    precharge is the VPRE pin's level, a constant or a record over time. With edge, the
    conductance is read where the hold switch carries most current between the enable
    edge and the end of KICK, because M6 and M7 may balance so well by then that the
    switch carries almost nothing.
    """
    instant = release - lead
    time = np.asarray(time, dtype=float)
    pin = np.broadcast_to(precharge, np.shape(time))
    slope = np.interp(instant, time, np.gradient(out, time))
    source = np.interp(instant, time, sink) + np.interp(instant, time, hold) + load * slope
    if source <= 0:
        raise FitError(f"M6 current at KICK end is {source:.4g} A")

    # Read the switch where its current is largest, or at KICK end
    if edge is not None:
        window = np.flatnonzero((time >= edge) & (time <= instant))
        if window.size == 0:
            raise FitError("no record between the enable edge and the end of KICK")
        instant = time[window[np.argmax(np.abs(np.asarray(hold)[window]))]]
    hold_current = np.interp(instant, time, hold)
    lift = np.interp(instant, time, out) - np.interp(instant, time, pin)
    if abs(lift) < 1e-4 or hold_current / lift <= 0:
        raise FitError(f"hold switch conductance cannot be read: OUT {lift * 1e3:.4g} mV "
                       f"above VPRE with {hold_current * 1e6:.4g} uA")
    return source, hold_current / lift


def static_line(vin, vout):
    """Return the offset and gain error of the follower line vout = (vin + offset)/(1 + error)."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size < 2 or np.ptp(vin) <= 0:
        raise FitError("the static sweep needs two input levels or more")
    slope, intercept = np.polyfit(vin, vout, 1)
    if not 0.5 < slope < 2:
        raise FitError(f"follower slope {slope:.4g} is not near one")
    return intercept / slope, 1 / slope - 1


def slew_rates(time, out, rise_window, fall_window):
    """Return the largest rising and falling slopes of OUT in V/s."""
    slope = np.gradient(np.asarray(out, dtype=float), np.asarray(time, dtype=float))
    rising = (time >= rise_window[0]) & (time <= rise_window[1])
    falling = (time >= fall_window[0]) & (time <= fall_window[1])
    if not rising.any() or not falling.any():
        raise FitError("the step record does not cover both windows")
    up, down = slope[rising].max(), -slope[falling].min()
    if up <= 0 or down <= 0:
        raise FitError("OUT does not follow both steps")
    return up, down


def unity_crossing(frequency, loop):
    """Return the unity-gain frequency and the phase margin of a loop gain."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falling = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falling.size == 0:
        raise FitError("the loop gain never falls through 0 dB")
    index = falling[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return 10 ** log_f, margin


def pinch(inversion):
    """Return the normalised pinch-off voltage at an inversion coefficient."""
    return 2 * np.log(np.expm1(np.sqrt(inversion)))


def output_gm(current, slope, inversion):
    """Return M6's transconductance in the model's EKV form at its balance current."""
    half = pinch(inversion) / 2
    return current / slope * (1 / (1 + np.exp(-half))) / np.log1p(np.exp(half))


def output_stage(current, gm, inversion):
    """Return the slope voltage of M6 in the model's EKV form from its balance gm."""
    if min(current, gm, inversion) <= 0:
        raise FitError("output stage current, transconductance and inversion must be positive")
    return current / gm * output_gm(1.0, 1.0, inversion)


def replica_path(frequency, replica):
    """Return the replica's transconductance from INM to M7's current, the time constant of
    each of its two fast poles, BIASR and G9, and that of the filter from G9 to G7.

    The fit runs from DC up to where the path has first fallen to REPLICA_DEPTH of its
    low-frequency value, in log magnitude and phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    replica = np.asarray(replica, dtype=complex)
    if frequency.size < 2 or frequency.shape != replica.shape or not np.all(np.isfinite(replica)):
        raise FitError("the replica admittance is not a finite record over frequency")
    low = replica[0]
    if low.real <= 0 or abs(np.angle(low)) > np.pi / 4:
        raise FitError(f"M7's current does not rise with INM at {frequency[0]:.4g} Hz "
                       f"({low.real * 1e6:.4g} uS, {np.degrees(np.angle(low)):.4g} deg)")
    phase = np.unwrap(np.angle(replica))
    if not np.any(phase <= -np.pi / 2):
        raise FitError("the replica path never turns through -90 degrees")
    # Keep the band from DC to where the path first falls below the depth, since coupling
    # around the replica lifts it again at the top of the sweep
    below = np.flatnonzero(np.abs(replica) < abs(low) * REPLICA_DEPTH)
    band = np.arange(frequency.size) < (below[0] if below.size else frequency.size)
    if band.sum() < 10:
        raise FitError("fewer than ten points of the replica path in the fit band")
    s = 2j * np.pi * frequency[band]
    target = np.log(replica[band] / low.real)

    # Fit log time constants, the filter started slow and the fast poles fast
    def residual(values):
        fast, slow = np.exp(values)
        difference = -2 * np.log(1 + s * fast) - np.log(1 + s * slow) - target
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    corner = frequency[np.flatnonzero(phase <= -np.pi / 2)[0]]
    start = np.log([0.1 / (2 * np.pi * corner), 1 / (2 * np.pi * corner)])
    result = least_squares(residual, start, bounds=(np.log([1e-12, 1e-12]), np.log([1e-5, 1e-5])))
    if not result.success:
        raise FitError(f"replica path fit failed: {result.message}")
    if np.any(np.isclose(result.x, np.log(1e-12))) or np.any(np.isclose(result.x, np.log(1e-5))):
        raise FitError("replica path fit ends at a bound of its time constants")
    fast, slow = sorted(np.exp(result.x))
    return low.real, fast, slow


def model_nodes(frequency, gm1, gm6, c1, c_out, g1, g2, rz, cc, tau_pair=0.0, c_gate=0.0,
                c_gd=0.0, g_replica=0.0, tau_replica=0.0, tau_filter=0.0, load=LOAD_CAP, probe=True):
    """Return STG1 and OUT of the model for a unit input error, linearised at balance.

    The pair current reaches STG1 through a pole of time constant tau_pair, and c_gd
    joins STG1 to OUT directly, as M6's gate-drain capacitance does. The replica, gated
    from INM, moves M7's current by g_replica through two poles of tau_replica and the G7
    filter's pole of tau_filter, so a
    positive error, which is INM falling, lowers the current that M7 draws from OUT. With probe,
    the loop is broken as in the loop-gain deck: the feedback gate's capacitance c_gate
    is fed from OUT through the probe, so it injects s c_gate into OUT and loads it not;
    without probe it is part of OUT's load, as in the closed follower.
    """
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    stage = np.empty(omega.shape, dtype=complex)
    out = np.empty(omega.shape, dtype=complex)
    out_load = c_out + load + cc + (0.0 if probe else c_gate)
    for index, s in enumerate(omega):
        # Solve STG1, the zero node and OUT
        matrix = np.array([
            [s * (c1 + c_gd) + g1 + 1 / rz, -1 / rz, -s * c_gd],
            [-1 / rz, 1 / rz + s * cc, -s * cc],
            [gm6 - s * c_gd, -s * cc, s * (out_load + c_gd) + g2],
        ])
        replica = g_replica / (1 + s * tau_replica) ** 2 / (1 + s * tau_filter)
        drive = np.array([-gm1 / (1 + s * tau_pair), 0, replica + (s * c_gate if probe else 0)])
        stage[index], _, out[index] = np.linalg.solve(matrix, drive)
    return stage, out


def fit_stages(frequency, first_stage, open_loop, gm6, cc, rz, g_replica=0.0, tau_replica=0.0,
               tau_filter=0.0, load=LOAD_CAP):
    """Fit the first stage, its pole, both stages' capacitances and output conductances,
    the pair's gate capacitance and the STG1 to OUT capacitance to the STG1 and OUT
    responses of the loop probe, beside the replica path that replica_path has read, and
    return them by the names of STAGE_PARAMETERS."""
    frequency = np.asarray(frequency, dtype=float)
    first_stage = np.asarray(first_stage, dtype=complex)
    open_loop = np.asarray(open_loop, dtype=complex)
    unity, _ = unity_crossing(frequency, open_loop)
    band = (frequency >= unity / BAND_BELOW) & (frequency <= unity * BAND_ABOVE)
    if band.sum() < 10:
        raise FitError("fewer than ten points in the fit band")
    target = np.concatenate([np.log(first_stage[band]), np.log(open_loop[band])])
    lower = np.log([1e-7, 1e-14, 1e-16, 1e-10, 1e-10, 1e-12, 1e-16, 1e-16])
    upper = np.log([1e-2, 1e-10, 1e-10, 1e-3, 1e-2, 1e-6, 1e-11, 1e-10])

    def residual(values):
        stage, out = model_nodes(frequency[band], gm6=gm6, rz=rz, cc=cc, g_replica=g_replica,
                                 tau_replica=tau_replica, tau_filter=tau_filter, load=load,
                                 **dict(zip(STAGE_PARAMETERS, np.exp(values))))
        difference = np.log(np.concatenate([stage, out])) - target

        # Wrap the phase difference and weigh one radian like one neper
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    # Start from the Miller estimates, in log space, with a slow and a fast pair pole, and
    # keep the better fit. From the slow one alone the fit at ss_cold_low stops in a
    # local minimum with c_gd at its lower bound.
    best = None
    for pole in START_PAIR_POLE:
        start = np.log([2 * np.pi * unity * cc, 3e-12, 1e-12, 1e-6, gm6 / 100,
                        pole / unity, 0.1e-12, 0.1e-12])
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=2000)
        if not result.success:
            raise FitError(f"stage fit failed: {result.message}")
        if best is None or result.cost < best.cost:
            best = result
    result = best

    # A stray capacitance may fit to its floor, which stands for none; any other bound is a failed fit
    may_vanish = np.array([name in VANISHING_CAPACITANCES for name in STAGE_PARAMETERS])
    at_bound = (np.isclose(result.x, lower) & ~may_vanish) | np.isclose(result.x, upper)
    if at_bound.any():
        raise FitError("stage fit ends at a bound of " + ", ".join(
            name for name, hit in zip(STAGE_PARAMETERS, at_bound) if hit))
    fitted = dict(zip(STAGE_PARAMETERS, np.exp(result.x)))
    fitted["fit_rms"] = np.sqrt(np.mean(result.fun ** 2))
    return fitted
