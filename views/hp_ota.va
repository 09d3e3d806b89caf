// hp_ota behavioural model

`include "disciplines.vams"
`include "constants.vams"

module hp_ota(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical n1, nz;

    // first stage at the reference input level, 1.0 V above VSS
    parameter real gm1 = 100e-6 from (0:inf);
    parameter real r1 = 1e9 from (0:inf);
    parameter real c1 = 0.2e-12 from [0:inf);
    parameter real irise = 20e-6 from (0:inf);
    parameter real ifall = 20e-6 from (0:inf);
    parameter real vos = 0.0;
    parameter real cin = 0.3e-12 from [0:inf);

    // tail current against the lower input: (1 + lambda (vref - v)) logistic((vtail - v) / wtail),
    // one at vref; gm1 goes as its power alpha and the first stage's gain as its power gamma
    parameter real vref = 1.0;
    parameter real lambda = 0.0;
    parameter real vtail = 2.2;
    parameter real wtail = 0.05 from (0:inf);
    parameter real alpha = 0.75;
    parameter real gamma = 0.0;
    parameter real kmin = 1e-4 from (0:1);

    // compensation and second stage
    parameter real cc = 1.2e-12 from (0:inf);
    parameter real rz = 2.7e3 from (0:inf);
    parameter real gm6 = 1e-3 from (0:inf);
    parameter real r2 = 1e6 from (0:inf);
    parameter real co = 0.1e-12 from [0:inf);
    parameter real i7 = 60e-6 from (0:inf);
    parameter real alow = 0.1 from (0:inf);
    parameter real ahigh = 0.1 from (0:inf);
    parameter real nlow = 2.0 from (0:inf);
    parameter real nhigh = 2.0 from (0:inf);

    // bias pin: a PMOS diode to VDD, i = kbias (vsg - vtbias)^2, and the rest of the quiescent current
    parameter real kbias = 1e-4 from (0:inf);
    parameter real vtbias = 0.8;
    parameter real itail = 19e-6 from [0:inf);
    parameter real irest = 20e-6 from [0:inf);

    // input-referred noise: white density and 1/f density at 1 Hz, both V^2/Hz
    parameter real white = 1e-15 from [0:inf);
    parameter real flicker = 1e-11 from [0:inf);

    real vdd, vp, vn, vlo, k, kref, g1, rgain, vid, i1, vout, x, i6, isource, vsg, ib;

    analog function real logistic;
        input y;
        real y;
        begin
            if (y > 40) logistic = 1.0;
            else if (y < -40) logistic = exp(-40);
            else logistic = 1.0 / (1.0 + exp(-y));
        end
    endfunction

    // a voltage V against a knee at A of sharpness N: V / (V^N + A^N)^(1/N), near one far above A
    analog function real knee;
        input v, a, n;
        real v, a, n;
        begin
            knee = v / pow(pow(v, n) + pow(a, n), 1.0 / n);
        end
    endfunction

    analog function real softplus;
        input y, a;
        real y, a;
        begin
            if (a * y > 40) softplus = y;
            else softplus = ln(1.0 + exp(a * y)) / a;
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vp = V(INP, VSS) + vos;
        vn = V(INN, VSS);
        vid = vp - vn;

        // the PMOS pair's tail follows the lower gate, a smooth minimum exact at equal inputs
        vlo = vn - softplus(vn - vp, 20.0) + ln(2.0) / 20.0;

        // tail starving
        kref = logistic((vtail - vref) / wtail);
        k = (1.0 + lambda * (vref - vlo)) * logistic((vtail - vlo) / wtail) / kref;
        k = softplus(k - kmin, 1.0 / kmin) + kmin;
        g1 = gm1 * pow(k, alpha);
        rgain = r1 * pow(k, gamma - alpha);

        // first stage: a transconductance limited to the tail's share of each edge's current
        if (vid >= 0) i1 = k * irise * tanh(g1 * vid / (k * irise));
        else i1 = k * ifall * tanh(g1 * vid / (k * ifall));
        I(n1, VSS) <+ i1 + V(n1, VSS) / rgain + c1 * ddt(V(n1, VSS));

        // Miller compensation with its nulling resistor
        I(n1, nz) <+ V(n1, nz) / rz;
        I(nz, OUT) <+ cc * ddt(V(nz, OUT));

        // Second stage: M7 sources i7 and M6 sinks i6 >= 0, each with half the output
        // conductance. Each leaves saturation by the knee of its drain voltage, at alow or ahigh
        // with the sharpness nlow or nhigh, which bounds OUT within the rails and shapes the gain
        // against the output level up to the swing's 6 dB edges.
        vout = V(OUT, VSS);
        x = 1.0 + (gm6 * V(n1, VSS) + (vout - 0.5 * vdd) / (2.0 * r2)) / i7;
        i6 = i7 * softplus(x, 20.0) * knee(softplus(vout, 50.0), alow, nlow);
        isource = (i7 + (0.5 * vdd - vout) / (2.0 * r2)) * knee(softplus(vdd - vout, 50.0), ahigh, nhigh);
        I(VDD, OUT) <+ isource;
        I(OUT, VSS) <+ i6 + co * ddt(vout);

        // gate capacitance of the input pair
        I(INP, VSS) <+ cin * ddt(V(INP, VSS));
        I(INN, VSS) <+ cin * ddt(V(INN, VSS));

        // bias diode and quiescent branches
        vsg = V(VDD, IBIAS);
        ib = kbias * pow(softplus(vsg - vtbias, 50.0), 2);
        I(VDD, IBIAS) <+ ib;
        I(VDD, VSS) <+ itail * k + irest;

        // noise at the first stage's output, referred to the input by gm1
        I(n1, VSS) <+ white_noise(g1 * g1 * white, "white");
        I(n1, VSS) <+ flicker_noise(g1 * g1 * flicker, 1.0, "flicker");
    end
endmodule
