// ==============================================================================
// lna.va  behavioural two-port of the amplifier
// ==============================================================================
// Small signal, the amplifier is unilateral:
//
//   I(in)  = Y11(s) V(in)
//   I(out) = g(code) Y21(s) Vc + Y22(s) V(out)
//   Y(s)   = d + s c + sum over k of (b1 s + b0) / (s^2 + a1 s + a0)
//
// with s normalized to 2 pi x 1 GHz, so sqrt(a0) of a section is its pole
// frequency in GHz. Each section is two states in controllable form, which
// covers a complex pole pair and two real poles alike.
//
// The cubic term compresses the input voltage that drives Y21:
//
//   Vc = V(in) (1 - 4/3 (V(in) / intercept_voltage)^2)
//
// so intercept_voltage is the peak voltage at the input at which the
// third-order products of two equal tones would equal the fundamentals.
//
// The trim code sets the core current, which the gain follows:
//
//   I(vdd)  = current_zero + current_step code
//   g(code) = (I(code) / I(code_fit))^gain_exponent
//
// Input-referred noise is a voltage in series with the input, whose density
// is 4 k T0 50 (F(f) - 1) for the noise factor F of the transistors:
//
//   e^2(f) = noise_flat + noise_rising (f / 1 GHz)^2
//            + noise_falling (1 GHz / f)^2
//
// The noise, the input and output admittances and the cubic term are held
// at their values at code_fit for every code.

`include "disciplines.vams"
`include "constants.vams"

`define OMEGA (2.0 * `M_PI * 1.0e9)

// one section: states x and dx/ds, driven by u
`define SECTION(x, dx, u, a0, a1) \
    I(x)  <+ ddt(V(x)) / `OMEGA - V(dx); \
    I(dx) <+ ddt(V(dx)) / `OMEGA + a0 * V(x) + a1 * V(dx) - (u);

`define SECTION_OUT(x, dx, b0, b1) (b0 * V(x) + b1 * V(dx))

module lna(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;
    electrical inside;
    electrical x11_1, d11_1, x11_2, d11_2, x11_3, d11_3, x11_4, d11_4,
               x11_5, d11_5;
    electrical x21_1, d21_1, x21_2, d21_2, x21_3, d21_3, x21_4, d21_4,
               x21_5, d21_5;
    electrical x22_1, d22_1, x22_2, d22_2, x22_3, d22_3, x22_4, d22_4,
               x22_5, d22_5;

    // ---------------------------------------------------------------------
    // Input admittance Y11
    // ---------------------------------------------------------------------
    parameter real y11_d = 0.02;
    parameter real y11_c = 0.0;
    parameter real y11_1_b0 = 0.0, y11_1_b1 = 0.0, y11_1_a0 = 1.0, y11_1_a1 = 1.0;
    parameter real y11_2_b0 = 0.0, y11_2_b1 = 0.0, y11_2_a0 = 1.0, y11_2_a1 = 1.0;
    parameter real y11_3_b0 = 0.0, y11_3_b1 = 0.0, y11_3_a0 = 1.0, y11_3_a1 = 1.0;
    parameter real y11_4_b0 = 0.0, y11_4_b1 = 0.0, y11_4_a0 = 1.0, y11_4_a1 = 1.0;
    parameter real y11_5_b0 = 0.0, y11_5_b1 = 0.0, y11_5_a0 = 1.0, y11_5_a1 = 1.0;

    // ---------------------------------------------------------------------
    // Forward transadmittance Y21
    // ---------------------------------------------------------------------
    parameter real y21_d = 0.0;
    parameter real y21_c = 0.0;
    parameter real y21_1_b0 = 0.0, y21_1_b1 = 0.0, y21_1_a0 = 1.0, y21_1_a1 = 1.0;
    parameter real y21_2_b0 = 0.0, y21_2_b1 = 0.0, y21_2_a0 = 1.0, y21_2_a1 = 1.0;
    parameter real y21_3_b0 = 0.0, y21_3_b1 = 0.0, y21_3_a0 = 1.0, y21_3_a1 = 1.0;
    parameter real y21_4_b0 = 0.0, y21_4_b1 = 0.0, y21_4_a0 = 1.0, y21_4_a1 = 1.0;
    parameter real y21_5_b0 = 0.0, y21_5_b1 = 0.0, y21_5_a0 = 1.0, y21_5_a1 = 1.0;

    // ---------------------------------------------------------------------
    // Output admittance Y22
    // ---------------------------------------------------------------------
    parameter real y22_d = 0.02;
    parameter real y22_c = 0.0;
    parameter real y22_1_b0 = 0.0, y22_1_b1 = 0.0, y22_1_a0 = 1.0, y22_1_a1 = 1.0;
    parameter real y22_2_b0 = 0.0, y22_2_b1 = 0.0, y22_2_a0 = 1.0, y22_2_a1 = 1.0;
    parameter real y22_3_b0 = 0.0, y22_3_b1 = 0.0, y22_3_a0 = 1.0, y22_3_a1 = 1.0;
    parameter real y22_4_b0 = 0.0, y22_4_b1 = 0.0, y22_4_a0 = 1.0, y22_4_a1 = 1.0;
    parameter real y22_5_b0 = 0.0, y22_5_b1 = 0.0, y22_5_a0 = 1.0, y22_5_a1 = 1.0;

    // ---------------------------------------------------------------------
    // Cubic term, trim code, noise
    // ---------------------------------------------------------------------
    parameter real intercept_voltage = 1.0 from (0:inf);
    parameter real code              = 8 from [0:15];
    parameter real code_fit          = 8 from [0:15];
    parameter real current_zero      = 7.8e-3 from (0:inf);
    parameter real current_step      = 0.4e-3 from [0:inf);
    parameter real gain_exponent     = 0.0;
    parameter real noise_flat        = 0.0 from [0:inf);
    parameter real noise_rising      = 0.0 from [0:inf);
    parameter real noise_falling     = 0.0 from [0:inf);

    real core_current, fit_current, gain_scale, drive, control;

    analog begin
        core_current = current_zero + current_step * code;
        fit_current  = current_zero + current_step * code_fit;
        gain_scale   = pow(core_current / fit_current, gain_exponent);

        // supply
        I(vdd, vss) <+ core_current;

        // input noise in series
        // ngspice's noise analysis leaves out the ddt terms of an OSDI
        // device's internal nodes, so the shapes are power laws of
        // flicker_noise and not filtered white noise.
        V(in, inside) <+ white_noise(noise_flat, "flat")
            + flicker_noise(noise_rising * 1e-18, -2.0, "rising")
            + flicker_noise(noise_falling * 1e18, 2.0, "falling");

        // input admittance
        drive = V(inside, vss);
        `SECTION(x11_1, d11_1, drive, y11_1_a0, y11_1_a1)
        `SECTION(x11_2, d11_2, drive, y11_2_a0, y11_2_a1)
        `SECTION(x11_3, d11_3, drive, y11_3_a0, y11_3_a1)
        `SECTION(x11_4, d11_4, drive, y11_4_a0, y11_4_a1)
        `SECTION(x11_5, d11_5, drive, y11_5_a0, y11_5_a1)
        I(inside, vss) <+ y11_d * drive + y11_c * ddt(drive)
            + `SECTION_OUT(x11_1, d11_1, y11_1_b0, y11_1_b1)
            + `SECTION_OUT(x11_2, d11_2, y11_2_b0, y11_2_b1)
            + `SECTION_OUT(x11_3, d11_3, y11_3_b0, y11_3_b1)
            + `SECTION_OUT(x11_4, d11_4, y11_4_b0, y11_4_b1)
            + `SECTION_OUT(x11_5, d11_5, y11_5_b0, y11_5_b1);

        // cubic term, then transadmittance
        control = drive * (1.0 - 4.0 / 3.0 * pow(drive / intercept_voltage, 2));
        `SECTION(x21_1, d21_1, control, y21_1_a0, y21_1_a1)
        `SECTION(x21_2, d21_2, control, y21_2_a0, y21_2_a1)
        `SECTION(x21_3, d21_3, control, y21_3_a0, y21_3_a1)
        `SECTION(x21_4, d21_4, control, y21_4_a0, y21_4_a1)
        `SECTION(x21_5, d21_5, control, y21_5_a0, y21_5_a1)
        I(out, vss) <+ gain_scale * (y21_d * control + y21_c * ddt(control)
            + `SECTION_OUT(x21_1, d21_1, y21_1_b0, y21_1_b1)
            + `SECTION_OUT(x21_2, d21_2, y21_2_b0, y21_2_b1)
            + `SECTION_OUT(x21_3, d21_3, y21_3_b0, y21_3_b1)
            + `SECTION_OUT(x21_4, d21_4, y21_4_b0, y21_4_b1)
            + `SECTION_OUT(x21_5, d21_5, y21_5_b0, y21_5_b1));

        // output admittance
        `SECTION(x22_1, d22_1, V(out, vss), y22_1_a0, y22_1_a1)
        `SECTION(x22_2, d22_2, V(out, vss), y22_2_a0, y22_2_a1)
        `SECTION(x22_3, d22_3, V(out, vss), y22_3_a0, y22_3_a1)
        `SECTION(x22_4, d22_4, V(out, vss), y22_4_a0, y22_4_a1)
        `SECTION(x22_5, d22_5, V(out, vss), y22_5_a0, y22_5_a1)
        I(out, vss) <+ y22_d * V(out, vss) + y22_c * ddt(V(out, vss))
            + `SECTION_OUT(x22_1, d22_1, y22_1_b0, y22_1_b1)
            + `SECTION_OUT(x22_2, d22_2, y22_2_b0, y22_2_b1)
            + `SECTION_OUT(x22_3, d22_3, y22_3_b0, y22_3_b1)
            + `SECTION_OUT(x22_4, d22_4, y22_4_b0, y22_4_b1)
            + `SECTION_OUT(x22_5, d22_5, y22_5_b0, y22_5_b1);
    end
endmodule
