// Two-range LNA, behavioural: matched input, band-pass gain, tanh compression

`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, vdd, gnd, range);
    inout rfin, rfout, vdd, gnd, range;
    electrical rfin, rfout, vdd, gnd, range;
    electrical flux, noisy, band, state;

    // gain at the band centre, V(rfout)/V(rfin) into the sampler load
    parameter real gain_hi = 8.5 from (0:inf);
    parameter real gain_lo = 2.5 from (0:inf);
    parameter real f0_hi = 7.9e9 from (0:inf);
    parameter real f0_lo = 7.9e9 from (0:inf);
    parameter real q_hi = 3 from (0:inf);
    parameter real q_lo = 3 from (0:inf);

    // compression knee, referred to the input at the band centre
    parameter real knee_hi = 50e-3 from (0:inf);
    parameter real knee_lo = 200e-3 from (0:inf);

    // input noise voltage density, V/sqrt(Hz)
    parameter real en_hi = 0.8e-9 from [0:inf);
    parameter real en_lo = 2e-9 from [0:inf);

    // input admittance of each range at f_match, 50 ohm nominal; a positive
    // susceptance is drawn as a capacitor, a negative one as an inductor
    parameter real gin_hi = 20e-3 from (0:inf);
    parameter real gin_lo = 20e-3 from (0:inf);
    parameter real bin_hi = 0;
    parameter real bin_lo = 0;
    parameter real f_match = 7.875e9 from (0:inf);

    parameter real rout = 20 from (0:inf);
    parameter real vout_dc = 0.6;
    parameter real idd = 1.9e-3 from [0:inf);

    // below about 1 V of supply the model turns off smoothly
    parameter real vdd_on = 1.0 from (0:inf);

    real high, powered, gain, w0, q, knee, en2, gin, bin, cin, inverse_l, drive, out;

    analog begin
        // RANGE is a static bit; the blend keeps the equations smooth at mid-rail
        high = 0.5 * (1 + tanh((V(range, gnd) - 0.5 * V(vdd, gnd)) / 20e-3));
        powered = 0.5 * (1 + tanh((V(vdd, gnd) - vdd_on) / 50e-3));
        gain = high * gain_hi + (1 - high) * gain_lo;
        w0 = `M_TWO_PI * (high * f0_hi + (1 - high) * f0_lo);
        q = high * q_hi + (1 - high) * q_lo;
        knee = high * knee_hi + (1 - high) * knee_lo;
        en2 = high * en_hi * en_hi + (1 - high) * en_lo * en_lo;
        gin = high * gin_hi + (1 - high) * gin_lo;
        bin = high * bin_hi + (1 - high) * bin_lo;
        cin = max(bin, 0) / (`M_TWO_PI * f_match);
        inverse_l = max(-bin, 0) * `M_TWO_PI * f_match;

        // input; the inductor's current is V(flux) across 1 ohm, and its
        // small leak keeps the node defined when there is no inductor
        I(rfin, gnd) <+ gin * V(rfin, gnd) + ddt(cin * V(rfin, gnd)) + V(flux, gnd);
        I(flux, gnd) <+ ddt(V(flux, gnd)) - inverse_l * V(rfin, gnd) + 1e-9 * V(flux, gnd);
        I(vdd, gnd) <+ powered * idd;

        // input noise as a voltage across 1 ohm, added to the drive
        I(noisy, gnd) <+ V(noisy, gnd);
        I(noisy, gnd) <+ white_noise(en2, "input");
        drive = V(rfin, gnd) + V(noisy, gnd);

        // second-order band-pass, unity at w0, currents scaled by 1/w0
        I(band, gnd) <+ ddt(V(band, gnd)) / w0 + (V(band, gnd) - drive) / q + V(state, gnd);
        I(state, gnd) <+ ddt(V(state, gnd)) / w0 - V(band, gnd);

        out = powered * (vout_dc + gain * knee * tanh(V(band, gnd) / knee));
        I(rfout, gnd) <+ (V(rfout, gnd) - out) / rout;
    end
endmodule
