// Baseband channel model

`include "disciplines.vams"
`include "constants.vams"

module channel(vdd, vss, src, filt, thr, wake);
    inout vdd, vss, src, filt, thr, wake;
    electrical vdd, vss, src, filt, thr, wake;
    electrical n1, n2, plus, minus, pole, shunt;

    // Filter network
    parameter real r_source = 20e3 from (0:inf);     // ohm, detector's source resistance, part of R1
    parameter real r1 = 135e3 from (0:inf);          // ohm, on-chip R1'
    parameter real r2 = 155e3 from (0:inf);          // ohm, R2
    parameter real r3 = 155e3 from (0:inf);          // ohm, R3
    parameter real c1 = 60e-12 from (0:inf);         // F, C1 from N1 to ground
    parameter real c2 = 24e-12 from (0:inf);         // F, C2 from N2 to the op-amp output
    parameter real c2_wire = 0 from [0:inf);         // F, wiring of N2 to ground
    parameter real c3 = 15e-12 from (0:inf);         // F, C3 from PLUS to ground
    parameter real c_n1_n2 = 0;                      // F, coupling from N1 to N2
    parameter real c_n1_plus = 0;                    // F, coupling from N1 to PLUS
    parameter real c_n1_filt = 0;                    // F, coupling from N1 to the output
    parameter real c_n1_minus = 0;                   // F, coupling from N1 to MINUS
    parameter real c_n2_plus = 0;                    // F, coupling from N2 to PLUS
    parameter real c_n2_minus = 0;                   // F, coupling from N2 to MINUS
    parameter real c_plus_filt = 0;                  // F, coupling from PLUS to the output
    parameter real c_plus_minus = 0;                 // F, coupling from PLUS to MINUS
    parameter real c_inp = 1.5e-12 from [0:inf);     // F, op-amp input capacitance in the closed loop
    parameter real rf = 23.3e3 from (0:inf);         // ohm, feedback resistor from the output to MINUS
    parameter real rg = 21e3 from (0:inf);           // ohm, gain network's resistance at MINUS, strings and diode
    parameter real v_gain = 0.9 from (0:inf);        // V, gain network's open-circuit level at MINUS

    // Op-amp
    parameter real a0 = 3000 from (0:inf);           // V/V, DC gain of the Thevenin source
    parameter real gbw = 2e6 from (0:inf);           // Hz, gain-bandwidth product; the pole is at gbw/a0
    parameter real r_out = 1e6 from (0:inf);         // ohm, output resistance at DC
    parameter real r_out_hf = 25e3 from (0:inf);     // ohm, output resistance above the pole, less than r_out

    // Threshold tracker and slicer
    parameter real t_track = 2e-3 from (0:inf);      // s, R_T*C_T of the follower's RC
    parameter real gain = 1e4 from (0:inf);          // V/V, slicer gain at its trip point
    parameter real offset = 0;                       // V, slicer trip point, FILT - THR, follower included
    parameter real hysteresis = 0 from [0:inf);      // V, rising less falling trip point
    parameter real r_wake = 1e3 from (0:inf);        // ohm, slicer output resistance
    parameter real t_slicer = 0.1e-6 from (0:inf);   // s, slicer output time constant

    real vmid, swing, state, tau, r_shunt, c_shunt;

    analog begin
        vmid = 0.5*V(vdd, vss);

        // Keep the slicer's scale positive, since source stepping starts the supply at zero
        swing = max(vmid, 0.1);

        // Ladder: R1 with the source, C1, R2, C2 to the output, R3, C3 with INP
        I(src, n1) <+ V(src, n1)/(r_source + r1);
        I(n1, vss) <+ c1*ddt(V(n1, vss));
        I(n1, n2) <+ V(n1, n2)/r2;
        I(n2, filt) <+ c2*ddt(V(n2, filt));
        I(n2, vss) <+ c2_wire*ddt(V(n2, vss));
        I(n2, plus) <+ V(n2, plus)/r3;
        I(plus, vss) <+ (c3 + c_inp)*ddt(V(plus, vss));

        // Couplings between the network's nodes
        I(n1, n2) <+ c_n1_n2*ddt(V(n1, n2));
        I(n1, plus) <+ c_n1_plus*ddt(V(n1, plus));
        I(n1, filt) <+ c_n1_filt*ddt(V(n1, filt));
        I(n1, minus) <+ c_n1_minus*ddt(V(n1, minus));
        I(n2, plus) <+ c_n2_plus*ddt(V(n2, plus));
        I(n2, minus) <+ c_n2_minus*ddt(V(n2, minus));
        I(plus, filt) <+ c_plus_filt*ddt(V(plus, filt));
        I(plus, minus) <+ c_plus_minus*ddt(V(plus, minus));

        // Gain network
        I(filt, minus) <+ V(filt, minus)/rf;
        I(minus, vss) <+ (V(minus, vss) - v_gain)/rg;

        // Op-amp pole on a unit conductance, so that the state reads in volts. Coefficients stay
        // outside ddt, because OpenVAF gave a rising gain for ddt(a0/(2*pi*gbw)*V).
        tau = a0/(`M_TWO_PI*gbw);
        I(pole, vss) <+ V(pole, vss) - a0*V(plus, minus);
        I(pole, vss) <+ tau*ddt(V(pole, vss));

        // Output impedance: r_out beside r_shunt and c_shunt in series, so that it falls to
        // r_out_hf above the gain's own pole, where the Miller capacitor closes the output loop
        r_shunt = r_out*r_out_hf/(r_out - r_out_hf);
        c_shunt = tau/(r_out + r_shunt);
        I(filt, vss) <+ (V(filt, vss) - vmid - V(pole, vss))/r_out;
        I(filt, shunt) <+ V(filt, shunt)/r_shunt;
        I(shunt, vss) <+ c_shunt*(ddt(V(shunt, pole)) - 0.5*ddt(V(vdd, vss)));

        // Tracker: first-order lag of FILT on a unit conductance
        I(thr, vss) <+ V(thr, filt);
        I(thr, vss) <+ t_track*ddt(V(thr, vss));

        // Slicer: tanh between the rails. WAKE's own state (-1 low, +1 high) moves the trip point
        // by half the hysteresis, and its time constant keeps that loop continuous.
        state = (V(wake, vss) - vmid)/swing;
        I(wake, vss) <+ (V(wake, vss) - vmid*(1 + tanh(gain*(V(filt, thr) - offset + 0.5*hysteresis*state)/swing)))/r_wake;
        I(wake, vss) <+ t_slicer/r_wake*ddt(V(wake, vss));
    end
endmodule
