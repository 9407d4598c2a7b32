// Behavioural two-port of the LNA, fitted at one corner

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical pad, gate, x, n1, n2, n3, drive, o, noise_v, noise_i;

    // input network (rfin to x), fitted to S11
    parameter real cpad = 0.5e-12 from [0:inf);     // F, pad-side shunt of the ladder
    parameter real lg = 2.0e-9 from [0:inf);        // H, series gate inductor
    parameter real rg = 6.3 from [0:inf);           // ohm, its loss
    parameter real cc = 20e-12 from (0:inf);        // F, input coupling capacitor
    parameter real rin = 70.0 from (0:inf);         // ohm, resistance of the feedback stage at x
    parameter real cx = 0.8e-12 from [0:inf);       // F, shunt capacitance at x

    // gain and nonlinearity, fitted to S21 and the two-tone run
    parameter real a1 = 0.04;                       // A/V, transconductance from x into n1
    parameter real a3 = 0.0 from [0:inf);           // A/V^3, cubic term, from IIP3
    parameter real rnode = 1.0e3 from (0:inf);      // ohm, load of each shaping node
    parameter real fp1 = 5e9 from (0:inf);          // Hz, pole of n1
    parameter real fp2 = 10e9 from (0:inf);         // Hz, pole of n2
    parameter real fp3 = 20e9 from (0:inf);         // Hz, pole of n3

    // output follower, fitted to S22
    parameter real rout = 10.0 from (0:inf);        // ohm, Thevenin resistance
    parameter real cout = 15e-12 from (0:inf);      // F, output coupling capacitor

    // input-referred noise at 290 K source, fitted to .noise at two source resistances
    parameter real vn2 = 1e-18 from [0:inf);        // V^2/Hz, series voltage noise, white part
    parameter real fcv = 1e12 from (0:inf);         // Hz, above it vn2 rises as f^2
    parameter real in2 = 1e-23 from [0:inf);        // A^2/Hz, shunt current noise, white part
    parameter real fci = 1e12 from (0:inf);         // Hz, above it in2 rises as f^2

    real vx, cubic;

    analog begin
        // shaped noise: unit white noise on a 1 ohm node, then (1 + s/wc)
        I(noise_v, gnd) <+ V(noise_v, gnd);
        I(noise_v, gnd) <+ white_noise(1.0, "vn");
        I(noise_i, gnd) <+ V(noise_i, gnd);
        I(noise_i, gnd) <+ white_noise(1.0, "in");
        V(rfin, pad) <+ sqrt(vn2) * (V(noise_v, gnd) + ddt(V(noise_v, gnd)) / (`M_TWO_PI * fcv));
        I(rfin, gnd) <+ sqrt(in2) * (V(noise_i, gnd) + ddt(V(noise_i, gnd)) / (`M_TWO_PI * fci));

        // ladder: Cpad, Lg with Rg, Cc, then Rin parallel Cx
        I(pad, gnd) <+ cpad * ddt(V(pad, gnd));
        V(pad, gate) <+ rg * I(pad, gate) + lg * ddt(I(pad, gate));
        I(gate, x) <+ cc * ddt(V(gate, x));
        I(x, gnd) <+ V(x, gnd) / rin + cx * ddt(V(x, gnd));

        // i = a1*v - a3*v^3, inverting into n1
        vx = V(x, gnd);
        cubic = a1 * vx - a3 * vx * vx * vx;
        I(n1, gnd) <+ cubic;

        // three RC nodes shape S21
        I(n1, gnd) <+ V(n1, gnd) / rnode + ddt(V(n1, gnd)) / (`M_TWO_PI * fp1 * rnode);
        I(n2, gnd) <+ (V(n2, gnd) - V(n1, gnd)) / rnode + ddt(V(n2, gnd)) / (`M_TWO_PI * fp2 * rnode);
        I(n3, gnd) <+ (V(n3, gnd) - V(n2, gnd)) / rnode + ddt(V(n3, gnd)) / (`M_TWO_PI * fp3 * rnode);

        // Thevenin output: V(n3) behind Rout and Cout
        V(drive, gnd) <+ V(n3, gnd);
        I(drive, o) <+ V(drive, o) / rout;
        I(o, rfout) <+ cout * ddt(V(o, rfout));
    end
endmodule
