// Behavioural model of one mudprobe recording channel.

`include "constants.vams"
`include "disciplines.vams"

module mudprobe(vdd, vss, in, vref, out, settle_n);
    inout vdd, vss, in, vref, out, settle_n;
    electrical vdd, vss, in, vref, out, settle_n;

    // INTERNAL NODES
    // Each is a 1 ohm node, so its voltage is the current that the equations put into it.
    electrical first, second, input_noise;

    // CLAMP AND INPUT
    parameter real rp = 53e6 from (0:inf);           // clamp resistance at the trimmed code (ohm)
    parameter real cin = 0.5e-12 from [0:inf);       // amplifier and clamp capacitance to vref (F)
    parameter real c_vdd = 0 from (-inf:inf);        // amplifier coupling from vdd to in, signed (F)
    parameter real c_vss = 0 from (-inf:inf);        // amplifier coupling from vss to in, signed (F)

    // SETTLE SWITCH
    // The model bench takes r_settle from a block run of the clamp with settle_n low at the
    // same corner and code, less the clamp's own conductance.
    parameter real r_settle = 5e3 from (0:inf);      // settle switch on-resistance, settle_n low (ohm)

    // AMPLIFIER
    parameter real beta = 0.01 from (0:1];           // divider ratio fb/out
    parameter real r_divider = 500e3 from (0:inf);   // divider resistance from out to vref (ohm)
    parameter real a0 = 13000 from (0:inf);          // op-amp open-loop gain at DC
    parameter real gbw = 1.6e6 from (0:inf);         // op-amp gain-bandwidth at the loop's crossover (Hz)
    parameter real f_second = 0 from [0:inf);        // op-amp second pole, 0 for none (Hz)
    // The card holds the systematic offset, and each instance may set its own draw.
    (*desc="input offset (V)", type="instance"*)
    parameter real vos = 0 from (-inf:inf);          // input offset (V)

    // NOISE REFERRED TO THE INPUT
    parameter real noise_white = 1e-15 from [0:inf);    // white density of op-amp and divider (V^2/Hz)
    parameter real noise_flicker = 1e-12 from [0:inf);  // flicker density at 1 Hz (V^2/Hz)
    parameter real noise_exponent = 1 from (0:3);       // slope of the flicker density

    // SUPPLY
    parameter real gain_vdd = 0 from (-inf:inf);     // output per volt on vdd, in phase
    parameter real tau_vdd = 0 from (-inf:inf);      // output per volt per second on vdd (s)
    parameter real gain_vss = 0 from (-inf:inf);     // output per volt on vss, in phase
    parameter real tau_vss = 0 from (-inf:inf);      // output per volt per second on vss (s)
    parameter real vdd_nominal = 1.8 from (0:inf);   // supply at which out rests at vref plus the offset (V)

    // SHAPES OF THE SWITCH AND THE OUTPUT LIMIT
    // The switch turns over within a few tens of millivolts of half the supply. The output
    // stops short of each rail by output_margin and bends into it over output_knee.
    localparam real settle_width = 0.03;
    localparam real output_margin = 0.05;
    localparam real output_knee = 0.02;

    real f_first, tau_second, error;
    real g_settle, supply, margin, low, high, free_output, upper_excess, lower_excess;

    analog begin
        // OP-AMP POLES
        f_first = gbw / a0;
        tau_second = f_second > 0 ? 1 / (2 * `M_PI * f_second) : 0;

        // CLAMP
        // R_p and C_in load the electrode, which stays outside the model with the system bench.
        I(in, vref) <+ V(in, vref) / rp + cin * ddt(V(in, vref));
        I(in, vref) <+ white_noise(4 * `P_K * $temperature / rp, "clamp");

        // SETTLE SWITCH
        // OpenVAF has no events, so the conductance is a smooth step in V(settle_n, vss), full
        // at low and under 1e-20 of it at high.
        supply = V(vdd, vss);
        g_settle = 0.5 * (1 - tanh((V(settle_n, vss) - supply / 2) / settle_width)) / r_settle;
        I(in, vref) <+ g_settle * V(in, vref);
        I(in, vref) <+ white_noise(4 * `P_K * $temperature * g_settle, "settle");

        // RAILS TO THE INPUT
        I(vdd, in) <+ c_vdd * ddt(V(vdd, in));
        I(vss, in) <+ c_vss * ddt(V(vss, in));

        // INPUT NOISE
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(noise_white, "amplifier_white");
        I(input_noise) <+ flicker_noise(noise_flicker, noise_exponent, "amplifier_flicker");

        // OP-AMP IN THE DIVIDER'S LOOP
        // The divider returns beta of the output to the inverting input, so the gain is
        // a0 / (1 + a0 beta) with a high corner near beta gbw.
        error = V(in, vref) + vos + V(input_noise) - beta * V(second);
        I(first) <+ V(first) - a0 * error;
        I(first) <+ ddt(V(first)) / (2 * `M_PI * f_first);
        I(second) <+ V(second) - V(first);
        I(second) <+ tau_second * ddt(V(second));

        // DIVIDER CURRENT INTO VREF
        // The output stage draws it from the rails, so a reference with source resistance
        // sees the channel's signal as the transistors would.
        I(vss, vref) <+ V(out, vref) / r_divider;

        // OUTPUT WITH SUPPLY FEEDTHROUGH
        // The output stage drives its load from the rails. Each rail reaches the output in
        // phase and through a derivative, both taken at 1 kHz, and the in-phase terms vanish
        // at the nominal supply with vref at mid-rail.
        free_output = V(vref, vss) + V(second)
            + gain_vdd * (V(vdd, vref) - vdd_nominal / 2) + tau_vdd * ddt(V(vdd, vref))
            + gain_vss * (V(vss, vref) + vdd_nominal / 2) + tau_vss * ddt(V(vss, vref));

        // OUTPUT LIMIT
        // The difference of two softplus terms keeps the output strictly between low and high.
        // Its slope differs from 1 by exp(-d / output_knee) at a distance d from either, under
        // 1e-13 within 0.1 V of mid-rail on 1.62 V. The margin shrinks on a supply under 0.2 V,
        // so that low never passes high during power-up. The limit sits outside the loop, so
        // the model leaves a rail at once where the transistors may take longer.
        margin = output_margin * tanh(supply / (4 * output_margin));
        low = margin;
        high = supply - margin;
        upper_excess = free_output - high;
        lower_excess = free_output - low;
        V(out, vss) <+ low
            + max(lower_excess, 0) + output_knee * ln(1 + exp(-abs(lower_excess) / output_knee))
            - max(upper_excess, 0) - output_knee * ln(1 + exp(-abs(upper_excess) / output_knee));
    end
endmodule
