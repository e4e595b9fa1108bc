`include "constants.vams"
`include "disciplines.vams"

module tutqo(vdd, vss, en, charge, vtune, band0, band1, ready, freq, amp);
    inout vdd, vss, en, charge, vtune, band0, band1, ready, freq, amp;
    electrical vdd, vss, en, charge, vtune, band0, band1, ready, freq, amp;

    // tank, differential at each coil port
    parameter real inductance = 80.85e-12 from (0:inf);
    parameter real band_capacitance_0 = 0.70e-12 from (0:inf);
    parameter real band_capacitance_1 = 0.75e-12 from (0:inf);
    parameter real band_capacitance_2 = 0.80e-12 from (0:inf);
    parameter real band_capacitance_3 = 0.85e-12 from (0:inf);

    // capacitance of one collector node to ac ground, varactor and npn off;
    // the oxide in series with an inversion layer that grows as its charge
    parameter real varactor_cmin = 78e-15 from [0:inf);
    parameter real varactor_cox = 181e-15 from [0:inf);
    parameter real varactor_threshold = 0.32;
    parameter real varactor_body = 0.1;
    parameter real varactor_slope = 0.032 from (0:inf);
    parameter real varactor_knee = 0.066 from (0:inf);
    parameter real collector_drop = 0.0;

    // envelope
    parameter real growth_rate = 1e9 from (0:inf);
    parameter real start_amplitude = 1e-3 from (0:inf);
    parameter real regulated_amplitude = 0.6 from (0:inf);
    parameter real ready_amplitude = 0.45 from (0:inf);
    parameter real off_time = 1e-9 from (0:inf);
    parameter real logic_width = 0.03 from (0:inf);
    parameter real ready_width = 0.01 from (0:inf);
    parameter integer swing_points = 32 from [4:inf);

    real supply, enabled, charging, bit0, bit1, band_capacitance;
    real a, swing, collector, overdrive, inversion, node_capacitance, varactor_capacitance;
    real capacitance, frequency, rate, angle;
    integer k;

    analog begin
        supply = V(vdd, vss);
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / logic_width));
        charging = 0.5 * (1 + tanh((V(charge, vss) - 0.5 * supply) / logic_width));
        bit0 = 0.5 * (1 + tanh((V(band0, vss) - 0.5 * supply) / logic_width));
        bit1 = 0.5 * (1 + tanh((V(band1, vss) - 0.5 * supply) / logic_width));

        // coarse bank
        band_capacitance = (1 - bit0) * (1 - bit1) * band_capacitance_0
            + bit0 * (1 - bit1) * band_capacitance_1
            + (1 - bit0) * bit1 * band_capacitance_2
            + bit0 * bit1 * band_capacitance_3;

        // varactor over the swing, first harmonic of its current
        a = max(V(amp, vss), 0.0);
        swing = 0.5 * a;
        collector = supply - collector_drop;
        varactor_capacitance = 0;
        for (k = 0; k < swing_points; k = k + 1) begin
            angle = 2 * `M_PI * (k + 0.5) / swing_points;
            overdrive = collector + swing * sin(angle) - V(vtune, vss)
                - varactor_threshold - varactor_body * V(vtune, vss);
            inversion = varactor_slope * ln(1 + exp(overdrive / varactor_slope));
            node_capacitance = varactor_cmin + varactor_cox * inversion / (inversion + varactor_knee);
            varactor_capacitance = varactor_capacitance
                + 2 * node_capacitance * cos(angle) * cos(angle) / swing_points;
        end

        // the two collector nodes are in series across the port
        capacitance = band_capacitance + 0.5 * varactor_capacitance;
        frequency = 1 / (2 * `M_PI * sqrt(inductance * capacitance));

        // logistic growth while enabled, decay to the start level when not
        rate = enabled * growth_rate * a * (1 - a / regulated_amplitude)
            - (1 - enabled) * (a - start_amplitude) / off_time;
        I(amp, vss) <+ 1e-12 * ddt(V(amp, vss));
        I(amp, vss) <+ -1e-12 * rate;

        V(freq, vss) <+ 1e-9 * frequency;
        // the comparator is held off while charge is high
        V(ready, vss) <+ supply * enabled * (1 - charging)
            * 0.5 * (1 + tanh((a - ready_amplitude) / ready_width));
    end
endmodule
