// gannet_bias: behavioural model of the gannet-bias core, trim, output bank and calibration copy,
// for records too long for transistors (calibration yield) and for the logic's bench.
//
// The core is a weak-inversion self-biased cascode: its PMOS pair runs K = 16 times the current
// density of its diode side, so the trimmed resistor carries
//
//     I_core = n U_T ln K / R_core(code, T)                                   (1)
//     R_core = R0 (0.75 + 0.5 code / 31) (1 + tc_core (T - T0))               (2)
//
// The output bank copies it with fixed ratios, and every copy moves with the supply by the line
// coefficient kline (per volt, about the corner's supply vdd0):
//
//     I_snk = m_snk I_core (1 + kline (V(vdd) - vdd0))                        (3)
//     I_src = m_src I_core (1 + kline (V(vdd) - vdd0))
//     I_cal = m_cal I_core (1 + kline (V(vdd) - vdd0))
//
// The calibration copy is always on (with en) and runs into R_cal; the comparator, powered by
// cal_en, asks whether it lands above VREF:
//
//     V(vc) = I_cal R_cal,    R_cal = rcal (1 + tc_cal (T - T0))              (4)
//     cmp   = 1 when V(vc) - V(vref) > vos   (too much current: the search keeps the bit)
//
// so a search that keeps the bits of (4) ends with I_snk = (m_snk / m_cal) VREF / R_cal within a
// code step. n ln K, R0, tc_core, rcal, tc_cal, the ratios and kline are fitted at each corner
// from the block benches (benches/model.tcl); vos and the per-output mismatch dm_* are the
// yield record's draws (make yield). T is the simulator's temperature; T0 is 27 C.
//
// Continuous-time only (OpenVAF): the code's bits are read through a smooth threshold at half
// the supply, and cmp, ok and the enables are smooth steps, so the model holds no event, delay
// or memory; the logic that drives it (the successive-approximation search) is simulated
// outside it.

`include "disciplines.vams"
`include "constants.vams"

module gannet_bias(vdd, vss, en, cal_en, t0, t1, t2, t3, t4, vref, vc, cmp, ok,
                   isnk0, isnk1, isnk2, isnk3, isrc0, isrc1);
    inout vdd, vss, en, cal_en, t0, t1, t2, t3, t4, vref, vc, cmp, ok;
    inout isnk0, isnk1, isnk2, isnk3, isrc0, isrc1;
    electrical vdd, vss, en, cal_en, t0, t1, t2, t3, t4, vref, vc, cmp, ok;
    electrical isnk0, isnk1, isnk2, isnk3, isrc0, isrc1;

    // core: n ln K (n about 1.3, K = 16) and the trimmed resistor at T0
    parameter real nlnk    = 3.6      from (0:inf);
    parameter real r0      = 77e3     from (0:inf);     // ohm, R0 of the trim law at T0
    parameter real tc_core = 0.0      from (-0.01:0.01); // 1/K, the core resistor (rhigh and rsil)
    // calibration resistor
    parameter real rcal    = 400e3    from (0:inf);     // ohm at T0
    parameter real tc_cal  = -2.3e-3  from (-0.01:0.01); // 1/K (rhigh)
    // output bank: ratios to the core's resistor branch, and the line coefficient
    parameter real m_snk   = 1.0      from (0:inf);
    parameter real m_src   = 1.0      from (0:inf);
    parameter real m_cal   = 1.0      from (0:inf);
    parameter real kline   = 0.0;                       // 1/V
    parameter real vdd0    = 1.2      from (0:inf);     // V, where kline's line crosses
    // mismatch draws, one set an instance: comparator offset at its input, and each output's
    // own error (relative)
    (*type="instance"*) parameter real vos     = 0.0;   // V
    (*type="instance"*) parameter real dm_cal  = 0.0;
    (*type="instance"*) parameter real dm_snk0 = 0.0;
    (*type="instance"*) parameter real dm_snk1 = 0.0;
    (*type="instance"*) parameter real dm_snk2 = 0.0;
    (*type="instance"*) parameter real dm_snk3 = 0.0;
    (*type="instance"*) parameter real dm_src0 = 0.0;
    (*type="instance"*) parameter real dm_src1 = 0.0;
    // a sink holds its current above about vsat (cascoded), a source below vdd - vsat
    parameter real vsat    = 0.08     from (0:inf);     // V
    // ok: the supply monitor's divider ratio, tap over vdd (ok once vdd kok > vref; the core runs
    // whenever en = 1 and vdd is up)
    parameter real kok     = 0.39267  from (0:1);       // 900 / 2292
    // widths of the smooth steps
    parameter real vw_logic = 0.02    from (0:inf);     // V, code bits and enables
    parameter real vw_cmp   = 0.1e-3  from (0:inf);     // V, comparator (0.1 mV)
    parameter real t0c      = 27.0;                     // C, T0 of the resistors' coefficients

    real vhalf, code, dT, rcore, icore, line, ion, cmp_on, icopy, rcalT, u;

    analog function real step;      // smooth 0..1 step of x over width w
        input x, w;
        real x, w;
        step = 0.5 * (1.0 + tanh(x / w));
    endfunction

    analog begin
        vhalf = 0.5 * V(vdd, vss);
        code  = 1.0  * step(V(t0, vss) - vhalf, vw_logic)
              + 2.0  * step(V(t1, vss) - vhalf, vw_logic)
              + 4.0  * step(V(t2, vss) - vhalf, vw_logic)
              + 8.0  * step(V(t3, vss) - vhalf, vw_logic)
              + 16.0 * step(V(t4, vss) - vhalf, vw_logic);
        dT    = $temperature - (t0c + `P_CELSIUS0);

        // (1), (2): the core
        rcore = r0 * (0.75 + 0.5 * code / 31.0) * (1.0 + tc_core * dT);
        icore = nlnk * $vt / rcore;

        // (3): the output bank, on while en = 1
        line    = 1.0 + kline * (V(vdd, vss) - vdd0);
        ion     = step(V(en, vss) - vhalf, vw_logic);
        cmp_on  = ion * step(V(cal_en, vss) - vhalf, vw_logic);
        icopy   = icore * line;

        I(isnk0, vss) <+ ion * m_snk * (1.0 + dm_snk0) * icopy * tanh(max(V(isnk0, vss), 0.0) / vsat);
        I(isnk1, vss) <+ ion * m_snk * (1.0 + dm_snk1) * icopy * tanh(max(V(isnk1, vss), 0.0) / vsat);
        I(isnk2, vss) <+ ion * m_snk * (1.0 + dm_snk2) * icopy * tanh(max(V(isnk2, vss), 0.0) / vsat);
        I(isnk3, vss) <+ ion * m_snk * (1.0 + dm_snk3) * icopy * tanh(max(V(isnk3, vss), 0.0) / vsat);
        I(vdd, isrc0) <+ ion * m_src * (1.0 + dm_src0) * icopy * tanh(max(V(vdd, isrc0), 0.0) / vsat);
        I(vdd, isrc1) <+ ion * m_src * (1.0 + dm_src1) * icopy * tanh(max(V(vdd, isrc1), 0.0) / vsat);

        // (4): the calibration copy into R_cal (inside the model), and the comparator
        rcalT = rcal * (1.0 + tc_cal * dT);
        I(vc, vss) <+ V(vc, vss) / rcalT - ion * m_cal * (1.0 + dm_cal) * icopy;
        V(cmp, vss) <+ V(vdd, vss) * cmp_on * step(V(vc, vss) - V(vref, vss) - vos, vw_cmp);

        // ok: en high and the supply above the monitor's threshold, vref / kok
        V(ok, vss) <+ V(vdd, vss) * ion * step(kok * V(vdd, vss) - V(vref, vss), 1e-3);
    end
endmodule
