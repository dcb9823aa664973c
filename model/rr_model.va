//=============================================================================
// rr_model.va   continuous-time model of the rattle-rect analog blocks
//=============================================================================

`include "constants.vams"
`include "disciplines.vams"

module rr_model(inp, inn, vst, gnd, vout, en, run, mon, act, pg, por_n, ens, clk, ok, pgr);

    inout  inp, inn, vst, gnd, vout, en;
    input  run, mon, act, pg;
    output por_n, ens, clk, ok, pgr;
    electrical inp, inn, vst, gnd, vout, en;
    electrical run, mon, act, pg;
    electrical por_n, ens, clk, ok, pgr;

    // lag and hysteresis states, 0 to 1 V
    electrical cmp_p, cmp_n, bias, por_state, en_state, clk_state, pg_state;

    //--- bridge, from the switch and comparator benches ----------------------
    parameter real ron_p   = 21    from (0:inf);    // active diode on-resistance
    parameter real ron_n   = 12    from (0:inf);    // lower NMOS at vg_ref
    parameter real vg_ref  = 1.8   from (0:inf);    // gate voltage of ron_n
    parameter real vt_n    = 0.35;                  // lower NMOS threshold (lvt)
    parameter real vos_on  = 0     from [-0.2:0.2]; // comparator thresholds, in - vst
    parameter real vos_off = 0     from [-0.2:0.2];
    parameter real v_ref   = 1.8   from (0:inf);    // storage of the benches
    parameter real v_low   = 1.4   from (0:inf);    // second storage of switch and comparator
    parameter real ron_p_low   = 30   from (0:inf);
    parameter real vos_on_low  = 0    from [-0.2:0.2];
    parameter real vos_off_low = 0    from [-0.2:0.2];
    parameter real td_on   = 100n  from (0:inf);    // comparator delays
    parameter real td_off  = 300n  from (0:inf);
    parameter real vw      = 3m    from (0:inf);    // comparator transition width
    parameter real vt_d    = 0.5;                   // upper PMOS as a MOS diode
    parameter real k_d     = 1m    from [0:inf);
    parameter real c_in    = 2p    from [0:inf);    // capacitance of inp and inn
    parameter real is_j    = 1f    from [0:inf);    // junction diodes of the bridge

    //--- bias, monitor, POR, en, clk, load switch -------------------------------
    parameter real t_ok     = 5u    from (0:inf);   // mon high to ok
    parameter real v_ok     = 0.75;                 // storage below which ok falls
    parameter real pg_rise  = 1.3;
    parameter real pg_fall  = 1.15;
    parameter real por_rise = 1.0;
    parameter real por_fall = 0.75;
    parameter real en_rise  = 0.56;                 // at storage v_ref
    parameter real en_fall  = 0.31;
    parameter real ipu      = 100n  from [0:inf);   // en pull-up
    parameter real c_en     = 0.2p  from [0:inf);
    parameter real clk_rise = 0.58;                 // of storage
    parameter real clk_fall = 0.42;
    parameter real ron_lsw  = 30    from (0:inf);
    parameter real iq_act   = 2u    from [0:inf);
    parameter real iq_pd    = 150n  from [0:inf);
    parameter real t_state  = 20n   from (0:inf);   // settling of the hysteretic states

    // logic inputs from the digital bridges, 0 or 1.8 V
    parameter real v_logic  = 0.9;

    real v_p, v_n, on_p, on_n, g_low_p, g_low_n, g_p, vos, along;
    real run_on, mon_on, act_on, pg_on, vs;
    real target, tau, threshold, v_en_rise, v_en_fall;

    //--- smooth helpers ------------------------------------------------------------
    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    // softplus with a 25 mV knee, exact far from it
    analog function real soft;
        input x;
        real x;
        soft = (x > 0) ? x + 0.025 * ln(1 + exp(-x / 0.025)) : 0.025 * ln(1 + exp(x / 0.025));
    endfunction

    analog begin
        vs     = V(vst, gnd);
        run_on = step(V(run, gnd) - v_logic, 0.05);
        mon_on = step(V(mon, gnd) - v_logic, 0.05);
        act_on = step(V(act, gnd) - v_logic, 0.05);
        pg_on  = step(V(pg, gnd)  - v_logic, 0.05);

        //--- comparator lags -------------------------------------------------------
        // A first-order lag of in - vst, faster when it rises, so a step crosses
        // the threshold td_on or td_off after the input does.
        v_p = V(inp, vst);
        tau = (td_off + (td_on - td_off) * step(v_p - V(cmp_p, gnd), 1m)) / ln(2);
        I(cmp_p, gnd) <+ (V(cmp_p, gnd) - v_p) / tau;
        I(cmp_p, gnd) <+ ddt(V(cmp_p, gnd));

        v_n = V(inn, vst);
        tau = (td_off + (td_on - td_off) * step(v_n - V(cmp_n, gnd), 1m)) / ln(2);
        I(cmp_n, gnd) <+ (V(cmp_n, gnd) - v_n) / tau;
        I(cmp_n, gnd) <+ ddt(V(cmp_n, gnd));

        //--- upper half ---------------------------------------------------------------
        // Switch conductance and comparator threshold follow storage in a
        // line through their values at v_ref and v_low. With act low the
        // gate sits at storage and the PMOS is a MOS diode.
        along = (vs - v_ref) / (v_ref - v_low);
        g_p   = max(1 / ron_p + (1 / ron_p - 1 / ron_p_low) * along, 0.05 / ron_p);
        vos   = 0.5 * (vos_on + vos_off) + 0.5 * (vos_on + vos_off - vos_on_low - vos_off_low) * along;
        // The line is extrapolated outside 1.4 to 1.8 V, down to 0.7 V in a
        // power loss; the clamp at 50 mV, about four times the measured
        // thresholds, stops it from reaching a threshold the comparator never has.
        vos   = min(max(vos, -0.05), 0.05);
        on_p = act_on * step(V(cmp_p, gnd) - vos, vw);
        on_n = act_on * step(V(cmp_n, gnd) - vos, vw);
        I(inp, vst) <+ on_p * v_p * g_p + (1 - on_p) * k_d * pow(soft(v_p - vt_d), 2);
        I(inn, vst) <+ on_n * v_n * g_p + (1 - on_n) * k_d * pow(soft(v_n - vt_d), 2);

        //--- lower half ---------------------------------------------------------------
        // Each NMOS is gated by the other input, in its linear region.
        g_low_p = soft(V(inn, gnd) - vt_n) / (vg_ref - vt_n) / ron_n;
        g_low_n = soft(V(inp, gnd) - vt_n) / (vg_ref - vt_n) / ron_n;
        I(inp, gnd) <+ g_low_p * V(inp, gnd);
        I(inn, gnd) <+ g_low_n * V(inn, gnd);

        //--- junctions and node capacitance -----------------------------------------
        I(gnd, inp) <+ is_j * (limexp(-V(inp, gnd) / $vt) - 1);
        I(gnd, inn) <+ is_j * (limexp(-V(inn, gnd) / $vt) - 1);
        I(inp, vst) <+ is_j * (limexp(V(inp, vst) / $vt) - 1);
        I(inn, vst) <+ is_j * (limexp(V(inn, vst) / $vt) - 1);
        I(inp, gnd) <+ c_in * ddt(V(inp, gnd));
        I(inn, gnd) <+ c_in * ddt(V(inn, gnd));

        //--- quiescent current --------------------------------------------------------
        // The bias and monitor run while mon is high. The tanh keeps the
        // current from pulling empty storage below ground.
        I(vst, gnd) <+ (iq_pd + (iq_act - iq_pd) * mon_on) * tanh(vs / 0.1);

        //--- bias ok ------------------------------------------------------------------
        // Rises t_ok after mon, falls at once with mon or with low storage.
        target = mon_on * step(vs - v_ok, 0.01);
        tau    = (20n + (t_ok / ln(2) - 20n) * step(target - V(bias, gnd), 0.01));
        I(bias, gnd) <+ (V(bias, gnd) - target) / tau;
        I(bias, gnd) <+ ddt(V(bias, gnd));
        V(ok, gnd) <+ step(V(bias, gnd) - 0.5, 0.02);

        //--- hysteretic comparators ---------------------------------------------------
        // Each state relaxes towards a tanh of its input against a threshold
        // that moves from rising to falling as the state rises, so it is bistable.
        threshold = por_rise + (por_fall - por_rise) * V(por_state, gnd);
        I(por_state, gnd) <+ (V(por_state, gnd) - step(vs - threshold, 2m)) / t_state;
        I(por_state, gnd) <+ ddt(V(por_state, gnd));
        V(por_n, gnd) <+ V(por_state, gnd);

        threshold = pg_rise + (pg_fall - pg_rise) * V(pg_state, gnd);
        I(pg_state, gnd) <+ (V(pg_state, gnd) - step(vs - threshold, 2m)) / t_state;
        I(pg_state, gnd) <+ ddt(V(pg_state, gnd));
        V(pgr, gnd) <+ mon_on * V(pg_state, gnd);

        // en thresholds scale with storage, from their values at v_ref
        v_en_rise = en_rise * vs / v_ref;
        v_en_fall = en_fall * vs / v_ref;
        threshold = v_en_rise + (v_en_fall - v_en_rise) * V(en_state, gnd);
        I(en_state, gnd) <+ (V(en_state, gnd) - step(V(en, gnd) - threshold, 5m)) / t_state;
        I(en_state, gnd) <+ ddt(V(en_state, gnd));
        V(ens, gnd) <+ V(en_state, gnd) * V(por_state, gnd);

        threshold = (clk_rise + (clk_fall - clk_rise) * V(clk_state, gnd)) * vs;
        I(clk_state, gnd) <+ (V(clk_state, gnd) - step(V(inp, gnd) - threshold, 5m)) / t_state;
        I(clk_state, gnd) <+ ddt(V(clk_state, gnd));
        V(clk, gnd) <+ run_on * V(clk_state, gnd);

        //--- en pull-up, from the POR's always-on reference ---------------------------
        I(vst, en) <+ ipu * step(vs - 0.6, 0.05) * tanh(V(vst, en) / 0.05);
        I(en, gnd) <+ c_en * ddt(V(en, gnd));

        //--- load switch ----------------------------------------------------------------
        I(vst, vout) <+ pg_on * V(vst, vout) / ron_lsw;
    end

endmodule
