// Radial-trip comparator, behavioural model fitted to the transistor benches
`include "disciplines.vams"
`include "constants.vams"

module radial_trip_model(vdda, vssa, vddl, ibias, inp, inn, hyst1, hyst0, swap, en, out);
    inout vdda, vssa, vddl, ibias, inp, inn, hyst1, hyst0, swap, en, out;
    electrical vdda, vssa, vddl, ibias, inp, inn, hyst1, hyst0, swap, en, out;
    electrical first, second, slewed, state, decision;

    parameter real gain = 100 from (0:inf);
    parameter real pole1 = 50e6 from (0:inf);
    parameter real pole2 = 200e6 from (0:inf);
    parameter real slew_rate = 1e9 from (0:inf);
    parameter real offset = 0;
    parameter real hys00 = 0.3e-3 from [0:inf);
    parameter real hys01 = 17e-3 from [0:inf);
    parameter real hys10 = 35e-3 from [0:inf);
    parameter real hys11 = 64e-3 from [0:inf);
    parameter real swing = 1.0 from (0:inf);
    parameter real tout = 3e-9 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real iq = 450e-6 from [0:inf);
    parameter real istandby = 50e-12 from [0:inf);

    // slew is a Verilog-AMS keyword, so the simulator's name for slew_rate is an escaped
    // alias. OpenVAF drops the last character of an escaped name, so \slewx reaches
    // ngspice as slew.
    aliasparam \slewx = slew_rate;

    // internal nodes carry volts, each through 1 mS
    localparam real g = 1e-3;
    // logic decode width, and the knees of the slew limit and of the state
    localparam real logic_width = 20e-3;
    localparam real slew_knee = 5e-3;
    localparam real state_knee = 1e-3;
    localparam real state_time = 20e-12;

    real bit0, bit1, crossed, enabled, sign, hysteresis, drive, level;

    analog begin
        // code, swap and enable, decoded about vddl/2
        bit0 = 0.5 * (1 + tanh((V(hyst0, vssa) - V(vddl, vssa) / 2) / logic_width));
        bit1 = 0.5 * (1 + tanh((V(hyst1, vssa) - V(vddl, vssa) / 2) / logic_width));
        crossed = 0.5 * (1 + tanh((V(swap, vssa) - V(vddl, vssa) / 2) / logic_width));
        enabled = 0.5 * (1 + tanh((V(en, vssa) - V(vddl, vssa) / 2) / logic_width));
        sign = 1 - 2 * crossed;
        hysteresis = (1 - bit1) * (1 - bit0) * hys00 + (1 - bit1) * bit0 * hys01
                   + bit1 * (1 - bit0) * hys10 + bit1 * bit0 * hys11;

        // Input less offset, moved by half the loop width towards the held state. A low
        // state (V(state) = -1) then needs the input past offset + hysteresis/2 to flip.
        drive = gain * (sign * V(inp, inn) - offset + 0.5 * hysteresis * V(state));

        // two poles, the first one saturating at the chain's swing
        I(first) <+ g * (V(first) - swing * tanh(drive / swing));
        I(first) <+ g * ddt(V(first)) / (`M_TWO_PI * pole1);
        I(second) <+ g * (V(second) - V(first));
        I(second) <+ g * ddt(V(second)) / (`M_TWO_PI * pole2);

        // slew-limited node
        I(slewed) <+ g * slew_knee * (ddt(V(slewed)) / slew_rate - tanh((V(second) - V(slewed)) / slew_knee));

        // held state, positive feedback through drive
        I(state) <+ g * (V(state) - tanh(V(slewed) / state_knee));
        I(state) <+ g * state_time * ddt(V(state));

        // output stage decision and rail-to-rail driver, held at vssa while disabled
        I(decision) <+ g * (V(decision) - V(state));
        I(decision) <+ g * tout / ln(2) * ddt(V(decision));
        level = V(vssa) + enabled * V(vdda, vssa) * 0.5 * (1 + V(decision));
        I(out, vssa) <+ (V(out) - level) / rout;

        // supply current
        I(vdda, vssa) <+ enabled * iq + (1 - enabled) * istandby;

        // bias pin as a plain load, about 1 V at 10 uA
        I(ibias, vssa) <+ 10e-6 * V(ibias, vssa);
    end
endmodule
