// Ellna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module ellna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical gate, fb, drain, stage_pole, noise_in;
    electrical cubic, high_pass, band_in, state_a, slope_a, out_a, state_b, slope_b, out_b, state_c, slope_c, out_c;
    electrical source_node, tank, tank_current, coupling;

    // input network
    parameter real cc = 30e-12 from (0:inf);
    parameter real cg = 0.5e-12 from [0:inf);
    parameter real rg = 5e3 from (0:inf);
    parameter real rf = 400 from (0:inf);
    parameter real cf = 7e-12 from (0:inf);
    parameter real av = 10 from [0:inf);
    parameter real fav = 3e9 from (0:inf);

    // forward path, s normalised to 2 pi f0
    parameter real f0 = 1e9 from (0:inf);
    parameter real a0 = 8;
    parameter real fhp = 30e6 from (0:inf);
    parameter real na1 = 0, na2 = 0;
    parameter real da1 = 0 from [0:inf), da2 = 1 from (0:inf);
    parameter real nb1 = 0, nb2 = 0;
    parameter real db1 = 0 from [0:inf), db2 = 1 from (0:inf);
    parameter real nc1 = 0, nc2 = 0;
    parameter real dc1 = 0 from [0:inf), dc2 = 1 from (0:inf);
    parameter real c3 = 0;

    // output network
    parameter real rinf = 30 from (0:inf);
    parameter real rx = 10 from (0:inf);
    parameter real cx = 1e-12 from (0:inf);
    parameter real co = 50e-12 from (0:inf);
    // tank rz || lz || cz in series, the resonance of the follower's gate network seen at its output
    parameter real rz = 1e-3 from (0:inf);
    parameter real lz = 1e-9 from (0:inf);
    parameter real cz = 1e-12 from (0:inf);

    // input-referred noise, V^2/Hz and A^2/Hz, the last rising as f^2 from its value at f0
    parameter real vn2 = 0 from [0:inf);
    parameter real in2 = 0 from [0:inf);
    parameter real in2s = 0 from [0:inf);

    real w0, u;

    analog begin
        w0 = 2 * `M_PI * f0;

        // coupling, gate shunt, and shunt feedback across a stage of gain av with one pole
        I(rfin, gate) <+ cc * ddt(V(rfin, gate));
        I(gate, vss) <+ V(gate, vss) / rg + cg * ddt(V(gate, vss));
        I(stage_pole, vss) <+ V(stage_pole, vss) - V(gate, vss) + ddt(V(stage_pole, vss)) / (2 * `M_PI * fav);
        V(drain, vss) <+ -av * V(stage_pole, vss);
        I(gate, fb) <+ V(gate, fb) / rf;
        I(fb, drain) <+ cf * ddt(V(fb, drain));

        // input-referred noise at the gate
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(vn2, "input voltage");
        I(gate, vss) <+ white_noise(in2, "input current");
        I(gate, vss) <+ flicker_noise(in2s / (f0 * f0), -2, "rising current");

        // cubic term
        u = V(gate, vss) + V(noise_in, vss);
        I(cubic, vss) <+ V(cubic, vss) - (u + c3 * u * u * u);

        // coupling high-pass
        // Every stage of the forward path is a node of its own. With its outputs chained through
        // real variables, the AC response of ngspice lost part of a stage.
        I(high_pass, vss) <+ V(high_pass, vss) - V(cubic, vss) + ddt(V(high_pass, vss)) / (2 * `M_PI * fhp);
        I(band_in, vss) <+ V(band_in, vss) - V(cubic, vss) + V(high_pass, vss);

        // three biquads N(s)/D(s), N = 1 + n1 s + n2 s^2 and D = 1 + d1 s + d2 s^2, with state x and slope s x
        I(state_a, vss) <+ ddt(V(state_a, vss)) / w0 - V(slope_a, vss);
        I(slope_a, vss) <+ da2 * ddt(V(slope_a, vss)) / w0 + da1 * V(slope_a, vss) + V(state_a, vss) - V(band_in, vss);
        I(out_a, vss) <+ V(out_a, vss) - (1 - na2 / da2) * V(state_a, vss) - (na1 - na2 * da1 / da2) * V(slope_a, vss)
            - na2 / da2 * V(band_in, vss);

        I(state_b, vss) <+ ddt(V(state_b, vss)) / w0 - V(slope_b, vss);
        I(slope_b, vss) <+ db2 * ddt(V(slope_b, vss)) / w0 + db1 * V(slope_b, vss) + V(state_b, vss) - V(out_a, vss);
        I(out_b, vss) <+ V(out_b, vss) - (1 - nb2 / db2) * V(state_b, vss) - (nb1 - nb2 * db1 / db2) * V(slope_b, vss)
            - nb2 / db2 * V(out_a, vss);

        I(state_c, vss) <+ ddt(V(state_c, vss)) / w0 - V(slope_c, vss);
        I(slope_c, vss) <+ dc2 * ddt(V(slope_c, vss)) / w0 + dc1 * V(slope_c, vss) + V(state_c, vss) - V(out_b, vss);
        I(out_c, vss) <+ V(out_c, vss) - (1 - nc2 / dc2) * V(state_c, vss) - (nc1 - nc2 * dc1 / dc2) * V(slope_c, vss)
            - nc2 / dc2 * V(out_b, vss);

        // Thevenin source a0 out_c behind rinf, rx || cx, the tank and the output coupling co
        I(source_node, vss) <+ (V(source_node, vss) - a0 * V(out_c, vss)) / rinf;
        I(source_node, tank) <+ V(source_node, tank) / rx + cx * ddt(V(source_node, tank));
        // tank: rz and cz as branches, lz as a state node whose voltage is its current in amperes,
        // lz d(i)/dt = V(tank, coupling)
        I(tank, coupling) <+ V(tank, coupling) / rz + cz * ddt(V(tank, coupling));
        I(tank_current, vss) <+ lz * ddt(V(tank_current, vss)) - V(tank, coupling);
        I(tank, coupling) <+ V(tank_current, vss);
        I(coupling, rfout) <+ co * ddt(V(coupling, rfout));
    end
endmodule
