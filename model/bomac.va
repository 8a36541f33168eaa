// BOMAC behavioural model: a two-stage buffer with cascode (Ahuja) compensation
`include "constants.vams"
`include "disciplines.vams"

module bomac_va(vdd, vss, inp, inn, out, ibias, en);
    inout vdd, vss, inp, inn, out, ibias, en;
    electrical vdd, vss, inp, inn, out, ibias, en;
    electrical gate, bias;

    // input pair and first stage
    parameter real cin = 50e-15 from (0:inf);
    parameter real gm1 = 18e-6 from (0:inf);
    parameter real islew_up = 1.2e-6 from (0:inf);
    parameter real islew_down = 1.2e-6 from (0:inf);
    parameter real r1 = 7e6 from (0:inf);
    parameter real c1 = 1e-12 from (0:inf);
    parameter real cc = 10e-12 from (0:inf);

    // output stage
    parameter real gmo = 60e-6 from (0:inf);
    parameter real iqo = 1e-3 from (0:inf);
    parameter real ro = 2e6 from (0:inf);
    parameter real isource = 200e-6 from (0:inf);
    parameter real isink = 800e-6 from (0:inf);
    parameter real vknee_source = 0.1 from (0:inf);
    parameter real vknee_sink = 0.1 from (0:inf);

    // supply, reference and enable
    parameter real iq = 5.3e-6 from [0:inf);
    parameter real ipd = 2e-9 from [0:inf);
    parameter real rbias = 5e6 from (0:inf);
    parameter real tau_wake = 2e-6 from (0:inf);
    parameter real tau_sleep = 0.1e-6 from (0:inf);
    parameter real ven_width = 20e-3 from (0:inf);
    parameter real gfloat = 1e-12 from (0:inf);

    real on, state, vd, vmid, i1, drive;
    real headroom_up, headroom_down, isource_now, isink_now;
    real iout_linear, iout, isupply;

    analog begin
        vmid = 0.5 * (V(vdd) + V(vss));

        // bias state, a first-order lag behind en
        // It falls with tau_sleep, because the enable clamps every bias gate at once,
        // so a short power-down leaves no bias behind.
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / ven_width));
        I(bias) <+ V(bias) - on;
        I(bias) <+ (on * tau_wake + (1 - on) * tau_sleep) * ddt(V(bias));
        state = max(V(bias), 0);

        // input pair: gm1 for small signals, the tail current when it slews
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        vd = V(inp, inn);
        if (vd >= 0)
            i1 = state * islew_up * tanh(gm1 * vd / islew_up);
        else
            i1 = state * islew_down * tanh(gm1 * vd / islew_down);

        // gate node: first stage's resistance and capacitance, and the
        // compensation current that the cascodes return from cc
        I(gate, vss) <+ V(gate, vss) / r1 + c1 * ddt(V(gate, vss));
        I(gate, vss) <+ i1;
        I(gate, vss) <+ -cc * ddt(V(out, vss));
        I(out, vss) <+ cc * ddt(V(out, vss));

        // output stage: a class-AB pair whose gm rises with its current from gmo at
        // rest, then ro, then the current it can give near each rail
        // The sinh argument is bounded at 20 so that an overdriven gate node cannot
        // overflow it.
        drive = 20 * tanh(-gmo * V(gate, vss) / (2 * iqo) / 20);
        iout_linear = state * (2 * iqo * sinh(drive) - (V(out) - vmid) / ro);
        headroom_up = max(V(vdd, out), 0);
        headroom_down = max(V(out, vss), 0);
        isource_now = max(state * isource * (1 - exp(-headroom_up / vknee_source)), 1e-15);
        isink_now = max(state * isink * (1 - exp(-headroom_down / vknee_sink)), 1e-15);
        if (iout_linear >= 0)
            iout = isource_now * tanh(iout_linear / isource_now);
        else
            iout = isink_now * tanh(iout_linear / isink_now);

        // the output current comes from vdd when sourced and goes to vss when sunk
        isupply = 0.5 * (iout + sqrt(iout * iout + 1e-24));
        I(vdd, out) <+ isupply;
        I(out, vss) <+ isupply - iout;
        I(out, vss) <+ gfloat * (V(out) - vmid);

        // quiescent and power-down supply current, and the reference input
        I(vdd, vss) <+ state * iq + (1 - state) * ipd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
