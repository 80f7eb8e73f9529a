// Plevo behavioural model

`include "constants.vams"
`include "disciplines.vams"

module plevo_va(inp, inn, outp, outn, rsel, en, iref, vcmref, vdd, vss);
    inout inp, inn, outp, outn, rsel, en, iref, vcmref, vdd, vss;
    electrical inp, inn, outp, outn, rsel, en, iref, vcmref, vdd, vss;
    electrical noise_in, pole1, pole2, awake;

    // defaults from the model bench at tt, output limits from the clip bench at tt

    // op-amp, differential
    parameter real a0 = 1.721e5 from (0:inf);
    parameter real fp1 = 82.5 from (0:inf);
    parameter real fp2 = 104e6 from (0:inf);
    parameter real cin = 0.315e-12 from [0:inf);
    parameter real rout = 1043 from (0:inf);
    parameter real vid_linear = 0.052 from (0:inf);

    // feedback network of each side
    parameter real rf = 24.99e3 from (0:inf);
    parameter real cf = 1.210e-12 from [0:inf);
    parameter real rlo = 2.781e3 from (0:inf);
    parameter real clo = -23e-15 from (-inf:inf);
    parameter real rsel_width = 0.03 from (0:inf);

    // input noise, white plus (corner / f)**exponent: voltage in the differential input, current into each input
    parameter real en_white = 7.73e-9 from [0:inf);
    parameter real en_corner = 1675 from [0:inf);
    parameter real en_exponent = 1.12 from (0:inf);
    parameter real in = 65.1e-15 from [0:inf);
    parameter real in_corner = 8304 from [0:inf);
    parameter real in_exponent = 1 from (0:inf);

    // output limits
    parameter real headroom_high = 0.12 from [0:inf);
    parameter real headroom_low = 0.28 from [0:inf);
    parameter real isink = 60e-6 from (0:inf);
    parameter real isink_low = 320e-6 from (0:inf);
    parameter real clip_width = 0.02 from (0:inf);

    // input clamp, one npn unit each way between the inputs
    parameter real clamp_is = 1e-17 from (0:inf);

    // supply and reference pins
    parameter real idd = 171e-6 from [0:inf);
    parameter real idd_low = 691e-6 from [0:inf);
    parameter real riref = 68.6e3 from (0:inf);

    // power-down: wake-up time constant, supply current asleep, width of the en threshold
    parameter real tau_wake = 186e-9 from (0:inf);
    parameter real idd_off = 19.6e-12 from [0:inf);
    parameter real enable_width = 0.03 from (0:inf);

    // iref pin's junction to vdd, which carries a forced reference current while the pin's switch is open
    parameter real iref_is = 1e-17 from (0:inf);

    real kt, vid, drive, low, on, wake, supply, vhigh, vlow, sink;
    real target_p, target_n, level_p, level_n, current_p, current_n;

    // softplus, exact beyond 30 widths
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // clamp between two levels, linear inside and rounded over a width at each
    analog function real clamp;
        input x, lower, upper, width;
        real x, lower, upper, width;
        begin
            clamp = x - width * softplus((x - upper) / width) + width * softplus((lower - x) / width);
        end
    endfunction

    // sink current limited by the output's sink, over a knee a fiftieth of it wide
    analog function real sink_limit;
        input current, limit, width;
        real current, limit, width;
        begin
            sink_limit = current + width * softplus((-limit - current) / width);
        end
    endfunction

    analog begin
        kt = `P_K * $temperature;
        supply = V(vdd, vss);

        // input capacitance and current noise
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(inp, vss) <+ white_noise(in * in, "in_white") + flicker_noise(in * in * pow(in_corner, in_exponent), in_exponent, "in_flicker");
        I(inn, vss) <+ white_noise(in * in, "in_white") + flicker_noise(in * in * pow(in_corner, in_exponent), in_exponent, "in_flicker");

        // input clamp
        I(inp, inn) <+ clamp_is * (limexp(V(inp, inn) / $vt) - limexp(-V(inp, inn) / $vt));

        // input voltage noise on a 1 ohm node
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(en_white * en_white, "en_white")
            + flicker_noise(en_white * en_white * pow(en_corner, en_exponent), en_exponent, "en_flicker");
        vid = V(inp, inn) + V(noise_in);

        // enable, a logistic like the range's, and the bias waking towards it with one time constant
        on = (1 + tanh((V(en, vss) - supply / 2) / (2 * enable_width))) / 2;
        I(awake) <+ V(awake) + tau_wake * ddt(V(awake)) - on;
        wake = V(awake);

        // two poles, driven through the bipolar pair's tanh, which also sets the slew rate, scaled by the bias
        drive = wake * a0 * vid_linear * tanh(vid / vid_linear);
        I(pole1) <+ V(pole1) + ddt(V(pole1)) / (`M_TWO_PI * fp1) - drive;
        I(pole2) <+ V(pole2) + ddt(V(pole2)) / (`M_TWO_PI * fp2) - V(pole1);

        // range, a logistic written with tanh, whose derivative stays finite far from the threshold
        low = (1 - tanh((V(rsel, vss) - supply / 2) / (2 * rsel_width))) / 2;
        sink = isink + low * (isink_low - isink);

        // outputs about vcmref, clipped short of the rails
        vhigh = V(vdd) - headroom_high;
        vlow = V(vss) + headroom_low;
        target_p = V(vcmref) + V(pole2) / 2;
        target_n = V(vcmref) - V(pole2) / 2;
        level_p = clamp(target_p, vlow, vhigh, clip_width);
        level_n = clamp(target_n, vlow, vhigh, clip_width);
        current_p = sink_limit((level_p - V(outp)) / rout, sink, sink / 50);
        current_n = sink_limit((level_n - V(outn)) / rout, sink, sink / 50);
        // Scale the output drive by the bias too. Asleep, each output then rests at its input's potential
        // through the feedback network.
        I(outp, vss) <+ -wake * current_p;
        I(outn, vss) <+ -wake * current_n;

        // feedback networks, the low-range branch switched in smoothly as rsel falls
        I(outp, inn) <+ V(outp, inn) / rf + cf * ddt(V(outp, inn));
        I(outn, inp) <+ V(outn, inp) / rf + cf * ddt(V(outn, inp));
        I(outp, inn) <+ low * V(outp, inn) / rlo + ddt(low * clo * V(outp, inn));
        I(outn, inp) <+ low * V(outn, inp) / rlo + ddt(low * clo * V(outn, inp));
        I(outp, inn) <+ white_noise(4 * kt * (1 / rf + low / rlo), "feedback");
        I(outn, inp) <+ white_noise(4 * kt * (1 / rf + low / rlo), "feedback");

        // supply current and the reference pin's load, both off asleep
        I(vdd, vss) <+ idd_off + wake * (idd + low * (idd_low - idd) - idd_off);
        I(iref, vss) <+ wake * V(iref, vss) / riref;
        I(iref, vdd) <+ iref_is * (limexp(V(iref, vdd) / $vt) - 1);
    end
endmodule
