// polar_gauge: behavioural model of the ptat and reference current generator

`include "constants.vams"
`include "disciplines.vams"

module polar_gauge(iptat, iref, vss);
    inout iptat, iref, vss;
    electrical iptat, iref, vss;

    // reference temperature, K
    parameter real tnom = 300.15 from (0:inf);

    // ptat loop: emitter ratio of q2 to q1
    parameter real n_emitter = 8 from (1:inf);

    // emitter voltage of q3
    parameter real vg0 = 1.2 from (0:inf);
    parameter real veb0 = 0.7 from (0:inf);
    parameter real eta = 4;

    // resistors
    parameter real r1_0 = 21.5e3 from (0:inf);
    parameter real r1_tc1 = 0;
    parameter real r1_tc2 = 0;
    parameter real r2_0 = 290e3 from (0:inf);
    parameter real r2_tc1 = 0;
    parameter real r2_tc2 = 0;

    // quadratics in dt: coefficients of 1, dt and dt^2
    // emission coefficient of the delta veb pair
    parameter real n_f0 = 1 from (0:inf);
    parameter real n_f1 = 0;
    parameter real n_f2 = 0;

    // delta veb beyond the pnp array's own, V (the ptat pair's mismatch, or in chopped mode the loop's averaged residue)
    parameter real v_12_0 = 0;
    parameter real v_12_1 = 0;
    parameter real v_12_2 = 0;

    // op-amp input offsets, V
    parameter real vos_p0 = 0;
    parameter real vos_p1 = 0;
    parameter real vos_p2 = 0;
    parameter real vos_v0 = 0;
    parameter real vos_v1 = 0;
    parameter real vos_v2 = 0;

    // ptat weight in iref against the r1 current
    parameter real a0 = 1.05 from (0:inf);
    parameter real a1 = 0;
    parameter real a2 = 0;

    // iptat against the r1 current, and the copy of the r2 current in iref against it
    parameter real m_p0 = 1 from (0:inf);
    parameter real m_p1 = 0;
    parameter real m_p2 = 0;
    parameter real m_v0 = 1 from (0:inf);
    parameter real m_v1 = 0;
    parameter real m_v2 = 0;

    real t, dt, vt;
    real r1, r2, n_f, v_12, vos_p, vos_v, a, m_p, m_v;
    real veb3, i_p, i_v;

    analog begin
        t = $temperature;
        dt = t - tnom;
        vt = $vt;

        r1 = r1_0 * (1 + r1_tc1 * dt + r1_tc2 * dt * dt);
        r2 = r2_0 * (1 + r2_tc1 * dt + r2_tc2 * dt * dt);
        n_f = n_f0 + n_f1 * dt + n_f2 * dt * dt;
        v_12 = v_12_0 + v_12_1 * dt + v_12_2 * dt * dt;
        vos_p = vos_p0 + vos_p1 * dt + vos_p2 * dt * dt;
        vos_v = vos_v0 + vos_v1 * dt + vos_v2 * dt * dt;
        a = a0 + a1 * dt + a2 * dt * dt;
        m_p = m_p0 + m_p1 * dt + m_p2 * dt * dt;
        m_v = m_v0 + m_v1 * dt + m_v2 * dt * dt;

        // loop currents
        i_p = (n_f * vt * ln(n_emitter) + v_12 + vos_p) / r1;
        veb3 = vg0 - (vg0 - veb0) * t / tnom - (eta - 1) * vt * ln(t / tnom);
        i_v = (veb3 + vos_v) / r2;

        // both pin currents leave the model into the load
        I(vss, iptat) <+ m_p * i_p;
        I(vss, iref) <+ a * i_p + m_v * i_v;
    end
endmodule
