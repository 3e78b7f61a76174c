# Tests of the model parameter fit

import numpy as np
import pytest

from meas import modelfit


def ramp_record(step=0.1e-9, end=1e-6):
    return np.arange(0, end, step)


def test_crossing_finds_both_directions():
    print("crossing: rising and falling through 0.5 on a triangle")
    time = np.linspace(0, 2, 2001)
    signal = np.where(time < 1, time, 2 - time)
    assert modelfit.crossing(time, signal, 0.5, rising=True) == pytest.approx(0.5)
    assert modelfit.crossing(time, signal, 0.5, rising=False) == pytest.approx(1.5)
    assert modelfit.crossing(time, signal, 0.25, rising=False, after=0.3) == pytest.approx(1.75)
    with pytest.raises(modelfit.FitError):
        modelfit.crossing(time, signal, 0.25, rising=True, after=0.3)


def test_crossing_fails_without_one():
    print("crossing: a flat signal must fail")
    time = np.linspace(0, 1, 11)
    with pytest.raises(modelfit.FitError):
        modelfit.crossing(time, np.zeros(11), 0.5, rising=True)


def test_kick_timing_reads_edge_and_end():
    print("kick timing: EN at 100 ns, KICK ends 211 ns later")
    time = ramp_record()
    vdd = 1.8
    enable = np.clip((time - 100e-9) / 2e-9, 0, 1) * vdd
    kick = enable * (time < 311e-9)
    edge, end = modelfit.kick_timing(time, enable, kick, vdd)
    assert edge == pytest.approx(101e-9, abs=0.2e-9)
    assert end - edge == pytest.approx(210e-9, abs=0.5e-9)


def sink_record(final, delay, rise, edge=100e-9):
    """Return a time record and a tanh rise of the sink current after the enable edge."""
    time = ramp_record()
    return time, final * 0.5 * (1 + np.tanh((time - edge - delay) / rise))


def test_sink_ramp_skips_the_footer_spike():
    print("sink ramp: a spike at the edge, then a tanh rise to 50 uA")
    edge, final = 100e-9, 50e-6
    time, sink = sink_record(final, 150e-9, 25e-9)
    sink[(time > edge) & (time < edge + 2e-9)] = 2 * final
    delay, rise = modelfit.sink_ramp(time, sink, edge, final)
    assert delay == pytest.approx(150e-9, rel=1e-2)
    assert rise == pytest.approx(25e-9, rel=2e-2)


def test_sink_ramp_stops_at_kick_end():
    print("sink ramp: a rise to 43 uA during KICK, a dip below 88% after it is ignored")
    edge, release, final = 100e-9, 400e-9, 43e-6
    time, sink = sink_record(final, 100e-9, 30e-9)
    sink[time > release] = 0.8 * final + 0.2 * final * (time[time > release] - release) / 600e-9
    delay, rise = modelfit.sink_ramp(time, sink, edge, final, release)
    assert delay == pytest.approx(100e-9, rel=1e-2)
    assert rise == pytest.approx(30e-9, rel=2e-2)


def test_kick_edge_coupling_is_left_out():
    print("sink ramp: 43 uA during KICK, bounced by 20% in the last 5 ns before KICK ends")
    edge, release, final = 100e-9, 400e-9, 43e-6
    time, sink = sink_record(final, 100e-9, 30e-9)
    bounce = (time > release - 5e-9) & (time <= release)
    sink[bounce] *= np.where(np.arange(bounce.sum()) % 2, 0.8, 1.2)
    level = modelfit.kick_sink(time, sink, release)
    assert level == pytest.approx(final, rel=1e-3)
    delay, rise = modelfit.sink_ramp(time, sink, edge, level, release)
    assert delay == pytest.approx(100e-9, rel=1e-2)


def test_sink_ramp_refuses_a_bad_final():
    print("sink ramp: a zero final current must fail")
    time = ramp_record()
    with pytest.raises(modelfit.FitError):
        modelfit.sink_ramp(time, np.zeros_like(time), 0.0, 0.0)


def test_kick_sink_reads_the_level_before_release():
    print("kick sink: 43 uA until KICK ends at 400 ns, 54 uA after")
    time = ramp_record()
    sink = np.where(time < 400e-9, 43e-6, 54e-6)
    assert modelfit.kick_sink(time, sink, 400e-9) == pytest.approx(43e-6)


def test_kick_sink_refuses_a_dead_sink():
    print("kick sink: no current at KICK end must fail")
    time = ramp_record()
    with pytest.raises(modelfit.FitError):
        modelfit.kick_sink(time, np.zeros_like(time), 400e-9)


def test_sink_curvature_of_a_parabola():
    print("sink curvature: 54 uA at 1.05 V, 83 uS, -82 uA/V^2")
    out = np.array([0.9, 1.05, 1.2])
    sink = 54e-6 + 83e-6 * (out - 1.05) - 82e-6 * (out - 1.05) ** 2
    assert modelfit.sink_curvature(out, sink) == pytest.approx(-82e-6, rel=1e-6)


def test_sink_curvature_refuses_two_levels_or_a_negative_sink():
    print("sink curvature: two levels, or a sink current below zero, must fail")
    with pytest.raises(modelfit.FitError):
        modelfit.sink_curvature([0.9, 1.2], [40e-6, 65e-6])
    with pytest.raises(modelfit.FitError):
        modelfit.sink_curvature([0.9, 1.05, 1.2], [-40e-6, 54e-6, 65e-6])


@pytest.mark.parametrize("fast, slow", [(13e-9, 110e-9), (40e-9, 90e-9)], ids=["apart", "near"])
def test_replica_path_of_three_poles(fast, slow):
    print(f"replica path: 83 uS through two poles of {fast * 1e9:g} ns and a filter of {slow * 1e9:g} ns")
    frequency = np.logspace(0, 9, 361)
    s = 2j * np.pi * frequency
    replica = 83e-6 / (1 + s * fast) ** 2 / (1 + s * slow)
    conductance, tau, tau_filter = modelfit.replica_path(frequency, replica)
    assert conductance == pytest.approx(83e-6, rel=1e-6)
    assert tau < tau_filter
    assert tau == pytest.approx(fast, rel=1e-2)
    assert tau_filter == pytest.approx(slow, rel=1e-2)


def test_replica_path_ignores_coupling_at_the_top_of_the_sweep():
    print("replica path: a rise above 100 MHz from coupling must not enter the fit")
    frequency = np.logspace(0, 9, 361)
    s = 2j * np.pi * frequency
    replica = 0.9e-6 / (1 + s * 60e-9) ** 2 / (1 + s * 110e-9) + s * 5e-17
    _, tau, tau_filter = modelfit.replica_path(frequency, replica)
    assert tau == pytest.approx(60e-9, rel=0.05)
    assert tau_filter == pytest.approx(110e-9, rel=0.05)


def test_replica_path_refuses_a_swapped_sign_or_garbage():
    print("replica path: a sink that falls as INM rises, or a nan, must fail")
    frequency = np.logspace(0, 9, 361)
    replica = 83e-6 / (1 + 2j * np.pi * frequency * 13e-9) ** 2 / (1 + 2j * np.pi * frequency * 110e-9)
    with pytest.raises(modelfit.FitError):
        modelfit.replica_path(frequency, -replica)
    garbled = replica.copy()
    garbled[100] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.replica_path(frequency, garbled)
    with pytest.raises(modelfit.FitError):
        modelfit.replica_path(frequency[:200], replica[:200] * 0 + 83e-6)


def test_tail_recovery_of_an_exponential():
    print("tail recovery: 80% at KICK end, back with 7 ns")
    time = ramp_record()
    release, final = 300e-9, 20e-6
    tail = np.where(time < release, 0.8 * final,
                    final - 0.2 * final * np.exp(-(time - release) / 7e-9))
    fraction, tau = modelfit.tail_recovery(time, tail, release, final)
    assert fraction == pytest.approx(0.8, rel=1e-3)
    assert tau == pytest.approx(7e-9, rel=2e-2)


def test_release_state_adds_hold_and_sink():
    print("release state: 50 uA in the hold switch, 48 uA in the sink, OUT 5 mV high")
    time = ramp_record()
    out = np.full_like(time, modelfit.PRECHARGE + 5e-3)
    sink = np.full_like(time, 48e-6)
    hold = np.full_like(time, 50e-6)
    source, conductance = modelfit.release_state(time, out, sink, hold, 500e-9)
    assert source == pytest.approx(98e-6)
    assert conductance == pytest.approx(10e-3)


def test_release_state_reads_the_pin_level():
    print("release state: VPRE pin 20 mV up and falling, OUT 5 mV above it at KICK end")
    time = ramp_record()
    vpre = modelfit.PRECHARGE + 20e-3 + 40e3 * (499e-9 - time)
    out = vpre + 5e-3
    sink = np.full_like(time, 48e-6)
    hold = np.full_like(time, 50e-6)
    source, conductance = modelfit.release_state(time, out, sink, hold, 500e-9, vpre)
    assert source == pytest.approx(98e-6 + modelfit.LOAD_CAP * -40e3)
    assert conductance == pytest.approx(10e-3)


def test_release_state_reads_the_switch_at_its_largest_current():
    print("release state: 200 uA through the switch early in KICK, none at its end")
    time = ramp_record()
    hold = np.where(time < 100e-9, 200e-6, 0.0)
    out = modelfit.PRECHARGE + hold / 20e-3
    sink = np.full_like(time, 48e-6)
    source, conductance = modelfit.release_state(time, out, sink, hold, 500e-9, edge=0.0)
    assert source == pytest.approx(48e-6)
    assert conductance == pytest.approx(20e-3)
    with pytest.raises(modelfit.FitError):
        modelfit.release_state(time, out, sink, hold, 500e-9)


def test_release_state_refuses_an_unreadable_switch():
    print("release state: OUT exactly at VPRE must fail")
    time = ramp_record()
    with pytest.raises(modelfit.FitError):
        modelfit.release_state(time, np.full_like(time, modelfit.PRECHARGE),
                               np.full_like(time, 48e-6), np.full_like(time, 50e-6), 500e-9)


def test_static_line_reads_offset_and_gain_error():
    print("static line: 0.2 mV offset, 300 ppm gain error")
    vin = np.array([0.9, 1.05, 1.2])
    vout = (vin + 0.2e-3) / (1 + 300e-6)
    offset, error = modelfit.static_line(vin, vout)
    assert offset == pytest.approx(0.2e-3, rel=1e-6)
    assert error == pytest.approx(300e-6, rel=1e-6)


def test_static_line_refuses_a_broken_follower():
    print("static line: an output stuck at one level must fail")
    with pytest.raises(modelfit.FitError):
        modelfit.static_line([0.9, 1.05, 1.2], [0.5, 0.5, 0.5])


def test_slew_rates_in_both_windows():
    print("slew rates: 3 V/us up, 2 V/us down")
    time = np.linspace(0, 7e-6, 70001)
    out = np.full_like(time, 0.9)
    rise = (time >= 1e-6) & (time < 1.1e-6)
    out[rise] = 0.9 + 3e6 * (time[rise] - 1e-6)
    out[(time >= 1.1e-6) & (time < 4e-6)] = 1.2
    fall = time >= 4e-6
    out[fall] = np.maximum(1.2 - 2e6 * (time[fall] - 4e-6), 0.9)
    up, down = modelfit.slew_rates(time, out, (1e-6, 4e-6), (4e-6, 7e-6))
    assert up == pytest.approx(3e6, rel=1e-3)
    assert down == pytest.approx(2e6, rel=1e-3)


def test_slew_rates_refuse_a_short_record():
    print("slew rates: a record that ends before the falling window must fail")
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(modelfit.FitError):
        modelfit.slew_rates(time, np.ones_like(time), (1e-6, 4e-6), (4e-6, 7e-6))


def test_unity_crossing_of_two_poles():
    print("unity crossing: integrator at 1 MHz with a second pole at 2 MHz")
    frequency = np.logspace(3, 9, 1201)
    second = 2e6
    loop = 1e6 / (1j * frequency) / (1 + 1j * frequency / second)
    unity, margin = modelfit.unity_crossing(frequency, loop)
    exact = second * np.sqrt((np.sqrt(1 + 4 * (1e6 / second) ** 2) - 1) / 2)
    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / second)), abs=0.2)


def test_unity_crossing_refuses_a_loop_below_unity():
    print("unity crossing: a loop gain that never reaches 0 dB must fail")
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(modelfit.FitError):
        modelfit.unity_crossing(frequency, 0.5 / (1 + 1j * frequency / 1e4))


@pytest.mark.parametrize("inversion", [1e-3, 0.1, 1.0, 10.0])
def test_output_stage_round_trip(inversion):
    print(f"output stage: recover the slope voltage at inversion coefficient {inversion}")
    gm = modelfit.output_gm(50e-6, 0.04, inversion)
    assert modelfit.output_stage(50e-6, gm, inversion) == pytest.approx(0.04, rel=1e-9)


def test_output_stage_refuses_a_negative_gm():
    print("output stage: a negative transconductance must fail")
    with pytest.raises(modelfit.FitError):
        modelfit.output_stage(50e-6, -1e-3, 0.1)


def test_output_gm_of_weak_inversion():
    print("output gm: weak inversion gives I over the slope voltage")
    assert modelfit.output_gm(50e-6, 0.04, 1e-6) == pytest.approx(50e-6 / 0.04, rel=1e-3)


def test_model_nodes_asymptotes():
    print("model nodes: DC gain gm1 gm6 / (g1 g2) and gm1/(s Cc) in mid band")
    gm1, gm6, c1, c_out, g1, g2, rz, cc = 30e-6, 1e-3, 8e-12, 2e-12, 1e-6, 10e-6, 7e3, 2.8e-12
    _, low = modelfit.model_nodes([1e-3], gm1, gm6, c1, c_out, g1, g2, rz, cc)
    assert abs(low[0]) == pytest.approx(gm1 * gm6 / (g1 * g2), rel=1e-3)
    _, middle = modelfit.model_nodes([1e5], gm1, gm6, c1, c_out, g1, g2, rz, cc)
    assert abs(middle[0]) == pytest.approx(gm1 / (2 * np.pi * 1e5 * cc), rel=0.05)


def test_model_nodes_replica_adds_to_the_gain():
    print("model nodes: the replica adds g_replica/g2 to the DC gain, and turns with its poles")
    gm1, gm6, c1, c_out, g1, g2, rz, cc = 30e-6, 1e-3, 8e-12, 2e-12, 1e-6, 10e-6, 7e3, 2.8e-12
    _, low = modelfit.model_nodes([1e-3], gm1, gm6, c1, c_out, g1, g2, rz, cc,
                                  g_replica=80e-6, tau_replica=13e-9)
    assert low[0].real == pytest.approx((gm1 * gm6 / g1 + 80e-6) / g2, rel=1e-3)

    # Far above f_u the replica alone drives OUT, one part in (1 + s tau)^2
    _, with_replica = modelfit.model_nodes([3e6], gm1, gm6, c1, c_out, g1, g2, rz, cc,
                                           g_replica=80e-6, tau_replica=13e-9)
    _, without = modelfit.model_nodes([3e6], gm1, gm6, c1, c_out, g1, g2, rz, cc)
    assert abs(with_replica[0]) > 1.05 * abs(without[0])


@pytest.mark.parametrize("g_replica", [0.0, 83e-6])
def test_fit_stages_recovers_known_parameters(g_replica):
    print(f"stage fit: recover gm1, the capacitances, the conductances and the pair pole "
          f"beside a replica of {g_replica * 1e6:.4g} uS")
    known = {"gm1": 30e-6, "c1": 3e-12, "c_out": 1.2e-12, "g1": 1e-6, "g2": 8e-6,
             "tau_pair": 15e-9, "c_gate": 0.25e-12, "c_gd": 0.3e-12}
    gm6, rz, cc = 0.9e-3, 6.9e3, 2.8e-12
    frequency = np.logspace(0, 9, 361)
    stage, out = modelfit.model_nodes(frequency, known["gm1"], gm6, known["c1"],
                                      known["c_out"], known["g1"], known["g2"], rz, cc,
                                      known["tau_pair"], known["c_gate"], known["c_gd"],
                                      g_replica, 13e-9)
    fitted = modelfit.fit_stages(frequency, stage, out, gm6, cc, rz, g_replica, 13e-9)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-2), name
    assert fitted["fit_rms"] < 1e-3


def test_fit_stages_lets_a_stray_capacitance_vanish():
    print("stage fit: a response with no STG1 to OUT capacitance fits with c_gd at its floor")
    known = {"gm1": 15e-6, "c1": 5e-12, "c_out": 1.5e-12, "g1": 0.3e-6, "g2": 2.5e-6,
             "tau_pair": 10e-9, "c_gate": 0.1e-12}
    gm6, rz, cc = 0.22e-3, 7.4e3, 3.2e-12
    frequency = np.logspace(0, 9, 361)
    stage, out = modelfit.model_nodes(frequency, known["gm1"], gm6, known["c1"], known["c_out"],
                                      known["g1"], known["g2"], rz, cc, known["tau_pair"],
                                      known["c_gate"], 0.0, 0.9e-6, 8e-9)
    fitted = modelfit.fit_stages(frequency, stage, out, gm6, cc, rz, 0.9e-6, 8e-9)
    assert fitted["c_gd"] < 1e-15
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=2e-2), name


def test_fit_stages_refuses_another_parameter_at_its_floor():
    print("stage fit: no gate capacitance on the probe is a failed fit, not a vanishing one")
    known = (30e-6, 0.9e-3, 3e-12, 1.2e-12, 1e-6, 8e-6, 6.9e3, 2.8e-12, 15e-9, 0.0, 0.3e-12)
    frequency = np.logspace(0, 9, 361)
    stage, out = modelfit.model_nodes(frequency, *known)
    with pytest.raises(modelfit.FitError, match="bound of c_gate"):
        modelfit.fit_stages(frequency, stage, out, 0.9e-3, 2.8e-12, 6.9e3)


def test_fit_stages_misses_a_replica_of_the_wrong_sign():
    print("stage fit: a response with the replica's sign swapped must not fit as well")
    known = (30e-6, 0.9e-3, 3e-12, 1.2e-12, 1e-6, 8e-6, 6.9e3, 2.8e-12, 15e-9, 0.25e-12, 0.3e-12)
    frequency = np.logspace(0, 9, 361)
    stage, out = modelfit.model_nodes(frequency, *known, 83e-6, 13e-9)
    right = modelfit.fit_stages(frequency, stage, out, 0.9e-3, 2.8e-12, 6.9e3, 83e-6, 13e-9)
    try:
        wrong = modelfit.fit_stages(frequency, stage, out, 0.9e-3, 2.8e-12, 6.9e3, -83e-6, 13e-9)
    except modelfit.FitError:
        return
    assert wrong["fit_rms"] > 10 * right["fit_rms"]


def test_model_nodes_probe_feeds_the_gate_capacitance_through():
    print("model nodes: on the probe, c_gate feeds OUT; closed, it loads OUT")
    args = (30e-6, 0.9e-3, 3e-12, 1.2e-12, 1e-6, 8e-6, 6.9e3, 2.8e-12, 15e-9, 0.25e-12, 0.3e-12)
    _, probed = modelfit.model_nodes([1e9], *args)
    _, closed = modelfit.model_nodes([1e9], *args, probe=False)

    # Far above f_u the probe's OUT is the gate charge shared over OUT's capacitance
    assert abs(probed[0]) == pytest.approx(0.25e-12 / (1.2e-12 + 4e-12 + 0.3e-12), rel=0.1)
    assert abs(closed[0]) < abs(probed[0]) / 10


def test_fit_stages_refuses_a_short_band():
    print("stage fit: a response with too few points must fail")
    frequency = np.array([1e5, 1e6, 1e7])
    loop = 1e6 / (1j * frequency)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_stages(frequency, loop * 0.1, loop, 1e-3, 2.8e-12, 7e3)
