// Banba bandgap reference, output against temperature and supply

`include "constants.vams"
`include "disciplines.vams"

module bandgap(vdd, vss, vref);
    inout vdd, vss, vref;
    electrical vdd, vss, vref;

    // unit pnp: emitter current against VBE
    parameter real tnom = 27.0;
    parameter real is = 7.2e-18 from (0:inf);
    parameter real n = 1.0 from (0:inf);
    parameter real xti = 3.0;
    parameter real eg = 1.12 from (0:inf);

    // pnp array against the unit device
    parameter real ratio = 8.0 from (1:inf);
    parameter real eta = 1.0 from (0:inf);

    // resistors at tnom, one coefficient for all
    parameter real r_ptat = 72e3 from (0:inf);
    parameter real r_vbe = 770e3 from (0:inf);
    parameter real r_out = 370e3 from (0:inf);
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;

    // loop and supply
    parameter real vos = 0.0;
    parameter real vos_tc = 0.0;
    parameter real line = 0.0;
    parameter real vdd_nom = 1.8 from (0:inf);
    parameter real c_out = 18e-12 from [0:inf);

    real t, t0, dt, vt, scale, rp, rv, ro, log_is, offset;
    real i_unit, i_array, vbe1, dvbe, vref_dc;
    integer step;

    analog begin
        t = $temperature;
        t0 = tnom + `P_CELSIUS0;
        dt = t - t0;
        vt = `P_K * t / `P_Q;

        scale = 1.0 + tc1 * dt + tc2 * dt * dt;
        rp = r_ptat * scale;
        rv = r_vbe * scale;
        ro = r_out * scale;
        log_is = ln(is) + xti * ln(t / t0) + eg / (n * vt) * (t / t0 - 1.0);

        // the loop holds vb at va + offset; equal branch currents then give
        // i_unit + va / rv = i_array + vb / rv, solved by fixed-point steps from equal currents;
        // each step shrinks the error by about offset / (rv i_array), near 1e-5 at tens of uV
        offset = vos + vos_tc * dt;
        dvbe = eta * vt * ln(ratio);
        for (step = 0; step < 3; step = step + 1) begin
            i_array = (dvbe + offset) / rp;
            i_unit = i_array + offset / rv;
            dvbe = eta * vt * ln(ratio * i_unit / i_array);
        end

        vbe1 = n * vt * (ln(i_unit) - log_is);
        vref_dc = ro * (i_unit + vbe1 / rv) + line * (V(vdd, vss) - vdd_nom);

        // output resistor fed by the mirror's copy of the branch current
        I(vref, vss) <+ (V(vref, vss) - vref_dc) / ro;
        I(vref, vss) <+ c_out * ddt(V(vref, vss));
    end
endmodule
