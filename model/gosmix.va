`include "constants.vams"
`include "disciplines.vams"

module gosmix_va(rf, lo, pd, ready, ifp, ifn, vdd, vss);
    inout rf, lo, ifp, ifn, vss;
    input pd, ready, vdd;
    electrical rf, lo, pd, ready, ifp, ifn, vdd, vss;
    electrical gate, gate_state, tia, tia_state, tia_pole;
    electrical coupled1, coupled2, stage1, stage2, loaded1, loaded2;

    // rf port and the tank at the gates
    parameter real rin = 100 from (0:inf);
    parameter real rf_gain = 4 from (0:inf);
    parameter real rf_centre = 28.5e9 from (0:inf);
    parameter real rf_q = 8 from (0:inf);

    // lo port and the drain swing
    parameter real rlo = 50 from (0:inf);
    parameter real lo_gain = 1 from (0:inf);

    // quad: tia output per gate volt and drain volt
    parameter real conversion = 4 from (0:inf);

    // tia: a pole pair and a real pole
    parameter real tia_centre = 1.8e9 from (0:inf);
    parameter real tia_q = 0.8 from (0:inf);
    parameter real tia_pole_frequency = 3e9 from (0:inf);

    // if amplifier and followers, open-circuit at the pins
    parameter real if_gain = 1.6 from (0:inf);
    parameter real if_highpass1 = 5e6 from (0:inf);
    parameter real if_highpass2 = 10e6 from (0:inf);
    parameter real if_zero1 = 400e6 from (0:inf);
    parameter real if_pole1 = 900e6 from (0:inf);
    parameter real if_zero2 = 1.5e9 from (0:inf);
    parameter real if_pole2 = 3e9 from (0:inf);
    parameter real if_pole3 = 900e6 from (0:inf);
    parameter real if_pole4 = 3e9 from (0:inf);
    parameter real cubic = 0;
    parameter real rout = 25 from (0:inf);
    parameter real if_level = 0.36;

    // enable
    parameter real enable_width = 0.05 from (0:inf);

    real t_rf, t_tia, t_pole, t_highpass1, t_highpass2, t_zero1, t_pole1, t_zero2, t_pole2, t_pole3, t_pole4;
    real mixed, signal, threshold, enable;

    analog begin
        t_rf = 1 / (2 * `M_PI * rf_centre);
        t_tia = 1 / (2 * `M_PI * tia_centre);
        t_pole = 1 / (2 * `M_PI * tia_pole_frequency);
        t_highpass1 = 1 / (2 * `M_PI * if_highpass1);
        t_highpass2 = 1 / (2 * `M_PI * if_highpass2);
        t_zero1 = 1 / (2 * `M_PI * if_zero1);
        t_pole1 = 1 / (2 * `M_PI * if_pole1);
        t_zero2 = 1 / (2 * `M_PI * if_zero2);
        t_pole2 = 1 / (2 * `M_PI * if_pole2);
        t_pole3 = 1 / (2 * `M_PI * if_pole3);
        t_pole4 = 1 / (2 * `M_PI * if_pole4);

        // ports
        I(rf, vss) <+ V(rf, vss) / rin;
        I(lo, vss) <+ V(lo, vss) / rlo;

        // each internal node holds one state: its contributions, in volts across one ohm, sum to zero

        // tank: band-pass of peak rf_gain from the rf pin to the differential gate voltage
        I(gate) <+ t_rf * ddt(V(gate)) + V(gate) / rf_q + V(gate_state) - rf_gain * V(rf, vss) / rf_q;
        I(gate_state) <+ t_rf * ddt(V(gate_state)) - V(gate);

        // quad
        mixed = conversion * V(gate) * lo_gain * V(lo, vss);

        // tia
        I(tia) <+ t_tia * ddt(V(tia)) - V(tia_state);
        I(tia_state) <+ t_tia * ddt(V(tia_state)) + V(tia_state) / tia_q + V(tia) - mixed;
        I(tia_pole) <+ V(tia_pole) + t_pole * ddt(V(tia_pole)) - V(tia);

        // if amplifier: coupling, degeneration and loads
        I(coupled1) <+ V(coupled1) + t_highpass1 * ddt(V(coupled1) - V(tia_pole));
        I(coupled2) <+ V(coupled2) + t_highpass2 * ddt(V(coupled2) - V(coupled1));
        I(stage1) <+ V(stage1) + t_pole1 * ddt(V(stage1)) - V(coupled2) - t_zero1 * ddt(V(coupled2));
        I(stage2) <+ V(stage2) + t_pole2 * ddt(V(stage2)) - V(stage1) - t_zero2 * ddt(V(stage1));
        I(loaded1) <+ V(loaded1) + t_pole3 * ddt(V(loaded1)) - V(stage2);
        I(loaded2) <+ V(loaded2) + t_pole4 * ddt(V(loaded2)) - V(loaded1);

        // followers: cubic term, enable, output resistance
        signal = if_gain * V(loaded2);
        signal = signal + cubic * signal * signal * signal;
        threshold = V(vdd, vss) / 2;
        enable = 0.25 * (1 + tanh((V(ready, vss) - threshold) / enable_width))
                 * (1 - tanh((V(pd, vss) - threshold) / enable_width));
        I(ifp, vss) <+ (V(ifp, vss) - if_level - enable * signal / 2) / rout;
        I(ifn, vss) <+ (V(ifn, vss) - if_level + enable * signal / 2) / rout;
    end
endmodule
