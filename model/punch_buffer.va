// punch-buffer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module punch_buffer(IN, OUT, EN, VPRE, VDD, VSS);
inout IN, OUT, EN, VPRE, VDD, VSS;
electrical IN, OUT, EN, VPRE, VDD, VSS;

// STG1, the Miller zero node and the pair current after its pole, in units of i_unit
electrical stg1, zero, pair;

// KICK timer, tail bias, sink ramp and M4 release states, in volts of 0 to 1
electrical kick_timer, tail, ramp, mirror;

// replica bias BIASR, the sink mirror's diode G9 and M7's filtered gate G7, as M7's current
// in units of i_unit
electrical biasr, gate9, gate7;

// KICK and bias ramps
parameter real t_kick = 211n from (0:inf);
parameter real t_reset = 3n from (0:inf);
parameter real tau_tail = 20n from (0:inf);
parameter real tail_kick = 0.9 from (0:1];
parameter real i_mirror = 0;
parameter real t_sink = 120n from (0:inf);
parameter real tau_sink = 20n from (0:inf);
parameter real t_sink_off = 50n from (0:inf);
parameter real i_sink_kick = 40u from [0:inf);

// replica, gated from INM, so from OUT
parameter real g_replica = 0 from [0:inf);
parameter real tau_replica = 10n from (0:inf);
parameter real tau_filter = 100n from (0:inf);
parameter real sink_curvature = 0;

// first stage
parameter real i_slew_rise = 10u from (0:inf);
parameter real v_rise = 1 from (0:inf);
parameter real i_slew_fall = 10u from (0:inf);
parameter real gm1 = 30u from (0:inf);
parameter real tau_pair = 10n from (0:inf);
parameter real c_gate = 0.2p from [0:inf);
parameter real g1 = 1u from [0:inf);
parameter real v_offset = 0;
parameter real gain_error = 0;

// Miller network and second stage
parameter real cc = 2.8p from (0:inf);
parameter real rz = 7.25k from [0:inf);
parameter real c1 = 5p from (0:inf);
parameter real v_slope = 34m from (0:inf);
parameter real ic6 = 0.1 from (0:inf);
parameter real i_sink = 48u from (0:inf);
parameter real i6_kick = 90u from (0:inf);
parameter real c_out = 1p from [0:inf);
parameter real c_gd = 0.5p from [0:inf);
parameter real g2 = 10u from [0:inf);
parameter real v_balance = 1.05;

// hold switch and supply
parameter real g_hold = 10m from (0:inf);
parameter real q_release = 0;
parameter real i_bias = 25u from [0:inf);
parameter real i_sleep = 1n from [0:inf);

// edge widths of the smooth switches
parameter real w_enable = 0.05 from (0:inf);
parameter real w_kick = 0.003 from (0:inf);
parameter real g_clamp = 10m from (0:inf);

// timer and ramp limits
localparam real kick_level = 0.5;
localparam real ramp_max = 4.0;
localparam real i_unit = 10u;
localparam real common_range = 0.3;

real vdd, enable, kick, hold, tail_target, sink_bias;
real error, rising, i1, stg1_kick, i6, ramp_level, ramp_width;
real t_timer, common, sink_level;

analog function real inversion;
    input v;
    real v, half;
    begin
        // EKV interpolation of the drain current, ln^2(1 + exp(v/2)), finite for large v
        half = 0.5 * v;
        if (half > 30.0)
            inversion = half * half;
        else
            inversion = pow(ln(1.0 + exp(half)), 2.0);
    end
endfunction

analog function real pinch;
    input ic;
    real ic;
    begin
        // normalised pinch-off voltage at inversion coefficient ic
        pinch = 2.0 * ln(exp(sqrt(ic)) - 1.0);
    end
endfunction

analog begin
    vdd = V(VDD, VSS);

    // enable as a smooth level
    enable = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * vdd) / w_enable));

    // KICK timer: charges like an RC while EN is high, empties in t_reset when low
    t_timer = t_kick / ln(1.0 / (1.0 - kick_level));
    I(kick_timer) <+ ddt(V(kick_timer)) * 1n;
    I(kick_timer) <+ -1n * (enable * (1.0 - V(kick_timer)) / t_timer - (1.0 - enable) * V(kick_timer) / t_reset);
    kick = enable * 0.5 * (1.0 - tanh((V(kick_timer) - kick_level) / w_kick));
    hold = 1.0 - enable * (1.0 - kick);

    // tail bias: held low during KICK, settles after it
    tail_target = enable * (1.0 - kick * (1.0 - tail_kick));
    I(tail) <+ ddt(V(tail)) * 1n;
    I(tail) <+ -1n * (tail_target - V(tail)) / tau_tail;

    // BIAS ramp that sets M7 during KICK, crossing half current at t_sink after EN
    I(ramp) <+ ddt(V(ramp)) * 1n;
    I(ramp) <+ -1n * (enable * (ramp_max - V(ramp)) / (ramp_max * t_sink) - (1.0 - enable) * V(ramp) / t_sink_off);
    ramp_level = ramp_max * (1.0 - exp(-1.0 / ramp_max));
    ramp_width = tau_sink * exp(-1.0 / ramp_max) / t_sink;
    sink_bias = 0.5 * (1.0 + tanh((V(ramp) - ramp_level) / ramp_width));

    // first stage: pair current into STG1, static offset and finite gain at the input
    error = V(IN, VSS) + v_offset - V(OUT, VSS) * (1.0 + gain_error);
    // a positive error starves the BIAS diode, so the self-biased tail grows and the
    // pair current rises faster than gm1 times the error, up to i_slew_rise
    rising = 0.5 * (1.0 + tanh(error / 1m));
    i1 = V(tail) * (rising * i_slew_rise * tanh(gm1 * v_rise * sinh(min(error, 0.5) / v_rise) / i_slew_rise)
        + (1.0 - rising) * i_slew_fall * tanh(gm1 * error / i_slew_fall));
    // the pair current reaches STG1 through one pole, that of the mirror and the
    // self-biased tail
    I(pair) <+ ddt(V(pair)) * 1n;
    I(pair) <+ -1n * (i1 / i_unit - V(pair)) / tau_pair;
    I(stg1, VSS) <+ V(pair) * i_unit;
    I(stg1, VSS) <+ g1 * V(stg1, VSS);
    I(stg1, VSS) <+ ddt(c1 * V(stg1, VSS));

    // M4 current off balance while BIAS, the mirror node whose pole is tau_pair,
    // recovers from its KICK level
    I(mirror) <+ ddt(V(mirror)) * 1n;
    I(mirror) <+ -1n * (kick - V(mirror)) / tau_pair;
    I(stg1, VSS) <+ -enable * (1.0 - kick) * i_mirror * V(mirror);

    // STG1 joined to its KICK level while KICK or sleep holds it
    stg1_kick = v_slope * (pinch(ic6) - pinch(ic6 * i6_kick / i_sink));
    I(stg1, VSS) <+ hold * g_clamp * (V(stg1, VSS) - stg1_kick);

    // Miller network
    I(stg1, zero) <+ V(stg1, zero) / rz;
    I(zero, OUT) <+ ddt(cc * V(zero, OUT));

    // one-sided output stage: M6 from weak into strong inversion, M7 sinks at most its bias
    i6 = enable * i_sink * inversion(pinch(ic6) - V(stg1, VSS) / v_slope) / ic6;
    I(VDD, OUT) <+ i6;
    // M7's current level: the ramp of BIAS while KICK joins BIASR to it, then the
    // replica's level at OUT, each reaching M7 through the poles of BIASR and G9 and the
    // G7 filter, which KICK bypasses
    common = min(max(V(OUT, VSS) - v_balance, -common_range), common_range);
    sink_level = enable * (kick * sink_bias * i_sink_kick
        + (1.0 - kick) * (i_sink + g_replica * common + sink_curvature * common * common));
    I(biasr) <+ ddt(V(biasr)) * 1n;
    I(biasr) <+ -1n * (sink_level / i_unit - V(biasr)) / tau_replica;
    I(gate9) <+ ddt(V(gate9)) * 1n;
    I(gate9) <+ -1n * (V(biasr) - V(gate9)) / tau_replica;
    I(gate7) <+ ddt(V(gate7)) * 1n;
    I(gate7) <+ -1n * (V(gate9) - V(gate7)) / (kick * tau_replica + (1.0 - kick) * tau_filter);
    I(OUT, VSS) <+ enable * V(gate7) * i_unit;
    I(OUT, VSS) <+ enable * g2 * (V(OUT, VSS) - v_balance);
    I(OUT, VSS) <+ ddt(c_out * V(OUT, VSS));
    // M6's gate-drain capacitance, with what else of the stage the loop fit lumps there
    I(stg1, OUT) <+ ddt(c_gd * V(stg1, OUT));

    // gate capacitance of the pair on both inputs, the feedback one on OUT
    I(IN, VSS) <+ ddt(c_gate * V(IN, VSS));
    I(OUT, VSS) <+ ddt(c_gate * V(OUT, VSS));

    // hold of OUT at VPRE in sleep and during KICK
    I(OUT, VPRE) <+ hold * g_hold * V(OUT, VPRE);

    // charge that the hold switch leaves on OUT as it opens
    I(OUT, VSS) <+ q_release * ddt(hold);

    // supply current of the bias branches and the sleep leakage
    I(VDD, VSS) <+ i_sleep + enable * V(tail) * i_bias;
end

endmodule
