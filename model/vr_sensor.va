// Varith sensor model
`include "constants.vams"
`include "disciplines.vams"

module vr_sensor(VDD, P, TH, P2, TH2, VREF, T7, T6, T5, T4, T3, T2, T1, T0, R, SEL, VO, VOUT, CMP);
    inout VDD, P, TH, P2, TH2, VREF, T7, T6, T5, T4, T3, T2, T1, T0, R, SEL, VO, VOUT, CMP;
    electrical VDD, P, TH, P2, TH2, VREF, T7, T6, T5, T4, T3, T2, T1, T0, R, SEL, VO, VOUT, CMP;

    // Thermal coupling to each hot block (P, P2 in mW as volts, TH, TH2 in C as volts)
    (*type="instance"*) parameter real rth = 0.12 from (0:inf);
    (*type="instance"*) parameter real tau_th = 15e-6 from (0:inf);
    (*type="instance"*) parameter real rth2 = 0.12 from (0:inf);
    (*type="instance"*) parameter real tau_th2 = 15e-6 from (0:inf);

    // Sensing pairs
    (*type="instance"*) parameter real slope_hot = 1.7965e-3 from (0:inf);
    (*type="instance"*) parameter real slope_ref = 1.7965e-3 from (0:inf);
    (*type="instance"*) parameter real offset = 0;
    (*type="instance"*) parameter real slope_hot2 = 1.7965e-3 from (0:inf);
    (*type="instance"*) parameter real slope_ref2 = 1.7965e-3 from (0:inf);
    (*type="instance"*) parameter real offset2 = 0;
    (*type="instance"*) parameter real dt_amb = 0;

    // Shared chain
    (*type="instance"*) parameter real gain = 708.7 from (0:inf);
    (*type="instance"*) parameter real tau = 1.142e-6 from (0:inf);
    (*type="instance"*) parameter real r_out = 144.3e3 from (0:inf);

    // Trim DAC, input-referred volts per code
    (*type="instance"*) parameter real lsb = 200.79e-6 from (0:inf);

    // Linear range of VO, where the gain is 10 % down
    (*type="instance"*) parameter real vlin_lo = 0.349;
    (*type="instance"*) parameter real vlin_hi = 1.482;
    (*type="instance"*) parameter real knee = 0.02 from (0:inf);

    // Output switch and comparator
    (*type="instance"*) parameter real r_on = 1.409e3 from (0:inf);
    (*type="instance"*) parameter real r_off = 1e12 from (0:inf);
    (*type="instance"*) parameter real cmp_width = 1e-3 from (0:inf);
    (*type="instance"*) parameter real bit_width = 0.05 from (0:inf);

    real cth, cth2, half, u, r, select, x, x_pair, x_pair2, v_lin, v_hi, v_lo, z_hi, z_lo, v_clip;

    // Logic level of a digital input, 0 to 1
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // Smooth max(z, 0) that never overflows
    analog function real softplus;
        input z;
        real z;
        softplus = max(z, 0) + ln(1 + exp(-abs(z)));
    endfunction

    analog begin
        // Thermal nodes: Cth dTH/dt = P - TH/Rth
        cth = tau_th / rth;
        I(TH) <+ V(TH) / rth + cth * ddt(V(TH)) - V(P);
        cth2 = tau_th2 / rth2;
        I(TH2) <+ V(TH2) / rth2 + cth2 * ddt(V(TH2)) - V(P2);

        // Trim value u and the rounding unit
        half = V(VDD) / 2;
        u = 128 * level(V(T7), half, bit_width) + 64 * level(V(T6), half, bit_width)
          + 32 * level(V(T5), half, bit_width) + 16 * level(V(T4), half, bit_width)
          + 8 * level(V(T3), half, bit_width) + 4 * level(V(T2), half, bit_width)
          + 2 * level(V(T1), half, bit_width) + level(V(T0), half, bit_width);
        r = level(V(R), half, bit_width);

        // Input-referred difference of the selected pair, less the shared DAC's
        x_pair = slope_hot * V(TH) + (slope_hot - slope_ref) * dt_amb - offset;
        x_pair2 = slope_hot2 * V(TH2) + (slope_hot2 - slope_ref2) * dt_amb - offset2;
        select = level(V(SEL), half, bit_width);
        x = (1 - select) * x_pair + select * x_pair2 - lsb * (u + r / 2 - 127.5);
        v_lin = V(VREF) + gain * x;

        // Clip with the knees placed so the slope is 0.9 of the gain at vlin_lo and vlin_hi
        v_hi = vlin_hi + knee * ln(9);
        v_lo = vlin_lo - knee * ln(9);
        z_hi = (v_lin - v_hi) / knee;
        z_lo = (v_lo - v_lin) / knee;
        v_clip = v_lin - knee * softplus(z_hi) + knee * softplus(z_lo);

        // One pole at VO behind the gain stage's output resistance
        I(VO) <+ (V(VO) - v_clip) / r_out + tau / r_out * ddt(V(VO));

        // Output switch to the pin, closed while R is high
        I(VOUT, VO) <+ V(VOUT, VO) * (r / r_on + (1 - r) / r_off);

        // Comparator, 1 while VO is above VREF
        V(CMP) <+ half * (1 + tanh((V(VO) - V(VREF)) / cmp_width));
    end
endmodule
