// ============================================================================
// husreg.va    behavioural model of the husreg regulator
// ============================================================================
// Every parameter is written per corner by benches/model.tcl from block
// simulations; the defaults only let the module compile and converge.

`include "disciplines.vams"
`include "constants.vams"

module husreg(VIN, VOUT, VREF, IBIAS, VSS, EN);
    inout VIN, VOUT, VREF, IBIAS, VSS, EN;
    electrical VIN, VOUT, VREF, IBIAS, VSS, EN;
    electrical gate, vrefv, vfb, vinlow, detector, sf, nf, lf, gr, nx, wake;

    // ------------------------------------------------------------ divider
    parameter real r_top    = 23e3    from (0:inf);
    parameter real r_bottom = 23e3    from (0:inf);
    parameter real c_fb     = 30e-15  from [0:inf);

    // ------------------------------------------------------------ pass device
    // I(VSG, VSD): an EKV forward term raised to a fitted power, saturating
    // in VSD as a tanh, with drain-induced threshold lowering and
    // channel-length modulation. With VOUT above VIN, VOUT is the source.
    parameter real p_is     = 0.005   from (0:inf);
    parameter real p_vt     = 0.85;
    parameter real p_n      = 1.7     from (0:inf);
    parameter real p_lambda = 0.5     from [0:inf);
    parameter real p_sigma  = 0.1     from [0:inf);
    parameter real p_vsat   = 0.4     from (0:inf);
    parameter real p_power  = 1.5     from [1:3];
    parameter real p_ut     = 0.02585 from (0:inf);
    parameter real c_gs     = 1e-12   from [0:inf);
    parameter real c_gd     = 0.2e-12 from [0:inf);
    parameter real c_ds     = 1e-12;
    // off current with the gate at VIN, added while EN is low
    parameter real p_ioff   = 1e-9    from [0:inf);

    // ------------------------------------------------------------ error amplifier
    // gm and current limits at no load and at 20 mA; the replica tail moves
    // between them with the pass current, with a knee at ea_knee
    parameter real ea_gm0    = 50e-6   from (0:inf);
    parameter real ea_gm20   = 200e-6  from (0:inf);
    parameter real ea_up0    = 20e-6   from (0:inf);
    parameter real ea_up20   = 60e-6   from (0:inf);
    parameter real ea_down0  = 9e-6    from (0:inf);
    parameter real ea_down20 = 19e-6   from (0:inf);
    parameter real ea_knee   = 2e-3    from (0:inf);
    // the gate node's own conductance, drawing no current at ea_vh, and
    // its current from VIN
    parameter real ea_gout0   = 0.5e-6 from [0:inf);
    parameter real ea_gout20  = 2e-6   from [0:inf);
    parameter real ea_vh0     = 1.0;
    parameter real ea_vh20    = 0.8;
    parameter real ea_gvin    = 0;
    parameter real vin_q      = 1.8;
    parameter real c_m       = 8e-12   from [0:inf);
    parameter real c_g       = 0.2e-12 from [0:inf);
    // dropout detector, sinking from VREFV while the gate is near VSS
    parameter real det_max    = 1e-6   from [0:inf);
    parameter real det_vg     = 0.1;
    parameter real det_vs     = 30e-3  from (0:inf);
    parameter real det_floor  = 0      from [0:inf);
    parameter real det_tau    = 0.5e-3 from (0:inf);
    parameter real det_gvin   = 0;
    parameter real c_det      = 20e-15;
    parameter real c_det_vin  = -20e-15;

    // ------------------------------------------------------------ transient path, fall
    // coupling into sf, held at its idle by the common-gate MCF against MBF
    parameter real fall_ccf   = 8e-12   from (0:inf);
    parameter real fall_ccv   = 2e-12   from [0:inf);
    parameter real fall_idle  = 0.5e-6  from (0:inf);
    parameter real fall_n     = 1.5     from (0:inf);
    // mirror node nf: dead-zone sink MTF2, diode MNXF and its copy MNYF
    parameter real fall_cnf   = 30e-15  from (0:inf);
    parameter real fall_zone  = 1.3e-6  from (0:inf);
    parameter real fall_vt    = 0.5;
    parameter real fall_spec  = 1e-6    from (0:inf);
    parameter real fall_gain  = 60      from (0:inf);
    // charge bound at MNYF's source
    parameter real fall_clf   = 16e-12  from (0:inf);
    parameter real fall_bleed = 4e-6    from (0:inf);

    // ------------------------------------------------------------ transient path, rise
    // high pass onto gr, MGR's gate
    parameter real rise_ccr   = 6e-12   from (0:inf);
    parameter real rise_cgr   = 0.5e-12 from [0:inf);
    parameter real rise_rbr   = 1.7e6   from (0:inf);
    parameter real rise_n     = 1.7     from (0:inf);
    // Mirror node nx, in units of MGR's idle current, which no port shows.
    // rise_tnx is the time that current takes to charge nx by 1 V.
    parameter real rise_tnx   = 1e-6    from (0:inf);
    parameter real rise_zone  = 1.4     from (0:inf);
    parameter real rise_vt    = 0.4;
    parameter real rise_spec  = 0.05    from (0:inf);
    // sink MNYR, and the copies onto RUN and the EA's tail
    parameter real rise_sspec = 1e-3    from (0:inf);
    parameter real rise_svt   = 0.4;
    parameter real rise_sn    = 1.4     from (0:inf);
    parameter real run_sink   = 25e-6   from (0:inf);
    parameter real tail_max   = 0.5     from [0:inf);
    parameter real tail_knee  = 1e-3    from (0:inf);

    // ------------------------------------------------------------ correction amplifier
    parameter real ca_gm      = 5e-6   from (0:inf);
    parameter real ca_max     = 0.2e-6 from (0:inf);
    parameter real ca_offset  = 0;
    parameter real ca_gout    = 1e-9   from [0:inf);
    // current from VIN: ca_gvin at DC, ca_gvin_hi above the pole at
    // 1/(2 pi ca_tvin), and a capacitance ca_cvin
    parameter real ca_gvin    = 0;
    parameter real ca_gvin_hi = 0;
    parameter real ca_tvin    = 1e-3   from (0:inf);
    parameter real ca_cvin    = 0;
    parameter real c_ca       = 30e-12 from (0:inf);
    // With RUN low, MPFZ takes most of the tail, but the pair keeps a share
    // of it, so the amplifier is held to a weaker form, not stopped.
    parameter real ca_gm_held     = 1e-6   from [0:inf);
    parameter real ca_max_held    = 0.1e-6 from (0:inf);
    parameter real ca_offset_held = 0;
    // window clamp, edges relative to VREF
    parameter real clamp_low  = -50e-3;
    parameter real clamp_high = 20e-3;
    parameter real clamp_gm   = 100e-6 from (0:inf);
    parameter real clamp_max  = 4e-6   from (0:inf);
    parameter real clamp_vs   = 2e-3   from (0:inf);

    // ------------------------------------------------------------ supply and pins
    parameter real i_q        = 50e-6  from [0:inf);
    parameter real r_ibias    = 120e3  from (0:inf);
    parameter real c_ref      = 30e-15 from [0:inf);
    parameter real c_out      = 0.4e-12 from [0:inf);
    // VIN onto the amplifiers' inputs, through their pairs' tails and wells
    parameter real c_vin_ref  = 20e-15;
    parameter real c_vin_fb   = 7e-15;

    // ------------------------------------------------------------ power-down and wake-up
    // EN threshold as a share of VIN; switches of husreg_mode as resistors
    parameter real en_ratio     = 0.5    from (0:1);
    parameter real r_discharge  = 5e3    from (0:inf);
    parameter real r_gate_off   = 2e3    from (0:inf);
    parameter real r_vrefv_hold = 20e3   from (0:inf);
    parameter real r_ibias_off  = 5e3    from (0:inf);
    parameter real i_off        = 1e-9   from [0:inf);
    // HOLD: delay from EN rising to VIN/2, its 90 % to 10 % fall, the sink
    // MNK at HOLD = VIN and MNK's threshold, which MNR, MNGH and MNXH share
    parameter real hold_delay   = 10e-6  from (0:inf);
    parameter real hold_taper   = 12e-6  from (0:inf);
    parameter real hold_sink    = 0.4e-3 from [0:inf);
    parameter real hold_vt      = 0.6    from (0:inf);
    // MNV's source sits at VREF, so it turns off at a HOLD of its own
    parameter real hold_vt_vrefv = 1.2   from (0:inf);

    real vsg, vsd, reverse, vt, forward, vdsat, i_pass;
    real boost, gm, up, down, held, x, i_ea;
    real i_det, run, i_ca, over, under, i_clamp;
    real i_fall, drive_fall, i_pull, ratio_rise, drive_rise, i_sink;
    real on, off, unpowered, ramp_start, ramp_end, hold_v, switch_vs, overdrive, overdrive_vrefv, holding;

    // ln(1 + exp(u)) without overflow
    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 40)
                softplus = u;
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    // ln(1 + exp(u/2)) squared, EKV from weak to strong inversion
    analog function real ekv;
        input u;
        real u;
        begin
            ekv = pow(softplus(u / 2), 2);
        end
    endfunction

    // exp(u) with its argument bounded
    analog function real bounded_exp;
        input u;
        real u;
        begin
            bounded_exp = exp(min(u, 40));
        end
    endfunction

    analog begin
        // EN input, without its hysteresis
        on  = 0.5 * (1 + tanh((V(EN, VSS) - en_ratio * V(VIN, VSS)) / 0.01));
        off = 1 - on;
        // Below about 0.5 V at VIN no device in husreg conducts
        unpowered = 0.5 * (1 - tanh((V(VIN, VSS) - 0.5) / 0.05));

        // Wake-up timer. wake counts microseconds since EN rose, as CD's
        // discharge does, and is reset within 50 ns while EN is low, VIN
        // below 0.5 V included: MPR holds the delay node at VIN while EN
        // is low, and MPRZ while z is high on a return of the supply. It
        // stops 5 us after HOLD has fallen, and its 1 ms leak only gives
        // it an operating point with EN high.
        ramp_end   = 1e6 * hold_delay + 0.625e6 * hold_taper;
        ramp_start = 1e6 * hold_delay - 0.625e6 * hold_taper;
        I(wake, VSS) <+ 1e-12 * ddt(V(wake, VSS)) + 1e-9 * V(wake, VSS)
                        + (off + unpowered) * 20e-6 * V(wake, VSS)
                        - on * (1 - unpowered) * 0.5e-6 * (1 - tanh((V(wake, VSS) - ramp_end - 5) / 0.5));

        // HOLD falls linearly, as the starved inverter discharges CH, over
        // 1.25 times its 90 % to 10 % time, with the corners rounded over
        // about 0.2 us. The switches on HOLD turn off at hold_vt, and MNV at
        // hold_vt_vrefv.
        hold_v = V(VIN, VSS) * (1 - (softplus(5 * (V(wake, VSS) - ramp_start))
                                     - softplus(5 * (V(wake, VSS) - ramp_end))) / (5 * (ramp_end - ramp_start)));
        switch_vs = 1.4 * p_ut;
        overdrive = switch_vs * softplus((hold_v - hold_vt) / switch_vs) / max(V(VIN, VSS) - hold_vt, 0.1);
        overdrive_vrefv = switch_vs * softplus((hold_v - hold_vt_vrefv) / switch_vs)
                          / max(V(VIN, VSS) - hold_vt_vrefv, 0.1);
        holding = 1 / (1 + exp(-(hold_v - hold_vt) / switch_vs));

        // divider
        I(VOUT, vfb) <+ V(VOUT, vfb) / r_top;
        I(vfb, VSS)  <+ V(vfb, VSS) / r_bottom;
        I(vfb, VSS)  <+ c_fb * ddt(V(vfb, VSS));

        // Pass device, n-well at VIN. The gate drive and the threshold's
        // lowering are taken from the higher of VIN and VOUT, rounded over
        // 5 mV. Mirrored from the forward side, the current was flat in VSD
        // apart from the CLM term, so with the gate fully on a Newton step
        // from saturation landed near VSD = -1/p_lambda and the operating
        // point cycled.
        vsd = V(VIN, VOUT);
        reverse = 5e-3 * softplus(-vsd / 5e-3);
        vsg = V(VIN, gate) + reverse;
        vt = p_vt - p_sigma * (vsd + 2 * reverse);
        forward = softplus((vsg - vt) / (2 * p_n * p_ut));
        vdsat = 2 * p_ut + p_vsat * 2 * p_n * p_ut * forward;
        i_pass = p_is * pow(forward, p_power) * tanh(vsd / vdsat) * (1 + p_lambda * abs(vsd));
        I(VIN, VOUT)  <+ on * i_pass + off * p_ioff * tanh(vsd / (4 * p_ut));
        I(gate, VIN)  <+ off * V(gate, VIN) / r_gate_off;
        I(gate, VIN)  <+ c_gs * ddt(V(gate, VIN));
        I(gate, VOUT) <+ (c_gd + c_m) * ddt(V(gate, VOUT));
        I(VOUT, VIN)  <+ c_ds * ddt(V(VOUT, VIN));
        I(gate, VSS)  <+ c_g * ddt(V(gate, VSS));

        // transient path, fall
        I(VOUT, sf) <+ fall_ccf * ddt(V(VOUT, sf));
        I(VIN, sf)  <+ fall_ccv * ddt(V(VIN, sf));
        i_fall = fall_idle * bounded_exp(-V(sf, VSS) / (fall_n * p_ut));
        I(sf, VSS)  <+ fall_idle - i_fall;

        // MTF2 leaves the triode within about 0.1 V of nf, as MNYF and MNYR
        // do within 0.1 V of their drains (the gate and VOUT), so those
        // knees are fixed there. MNLF's is a few U_T. No port shows the
        // mirror nodes' voltage scale, which trades against their threshold
        // and capacitance, so the diodes' slope factor is fixed at 1.4.
        drive_fall = (V(nf, VSS) - fall_vt) / (1.4 * p_ut);
        I(nf, VSS)  <+ fall_zone * tanh(V(nf, VSS) / 0.1) + fall_spec * ekv(drive_fall) - i_fall;
        I(nf, VSS)  <+ fall_cnf * ddt(V(nf, VSS));
        i_pull = fall_gain * fall_spec * ekv(drive_fall - V(lf, VSS) / p_ut) * tanh(max(V(gate, VSS), 0) / 0.1);
        I(gate, lf) <+ on * i_pull;
        I(lf, VSS)  <+ fall_clf * ddt(V(lf, VSS)) + fall_bleed * tanh(V(lf, VSS) / (4 * p_ut));

        // transient path, rise; nx's currents are scaled to 1 uA per idle
        // current so that the solver sees ordinary magnitudes
        I(VOUT, gr) <+ rise_ccr * ddt(V(VOUT, gr));
        I(gr, VSS)  <+ V(gr, VSS) / rise_rbr + rise_cgr * ddt(V(gr, VSS));
        // MNGH holds gr at rest and MNXH holds nx low while HOLD is high
        I(gr, VSS)  <+ holding * V(gr, VSS) / 10e3;
        ratio_rise = bounded_exp(V(gr, VSS) / (rise_n * p_ut));
        drive_rise = (V(nx, VSS) - rise_vt) / (1.4 * p_ut);
        I(nx, VSS)  <+ 1e-6 * (rise_zone * tanh(V(nx, VSS) / 0.1) + rise_spec * ekv(drive_rise) - ratio_rise);
        I(nx, VSS)  <+ 1e-6 * rise_tnx * ddt(V(nx, VSS));
        I(nx, VSS)  <+ 1e-6 * holding * V(nx, VSS) / 0.01;
        i_sink = rise_sspec * ekv((V(nx, VSS) - rise_svt) / (rise_sn * p_ut)) * tanh(max(V(VOUT, VSS), 0) / 0.1);
        I(VOUT, VSS) <+ i_sink;
        run = on * (1 - holding) / (1 + pow(i_sink / run_sink, 2));

        // error amplifier, pull-up positive; the load and the sink's copy
        // both add to its tail
        boost = tanh(max(i_pass, 0) / ea_knee) + tail_max * i_sink / (i_sink + tail_knee);
        gm   = ea_gm0   + (ea_gm20   - ea_gm0)   * boost;
        up   = ea_up0   + (ea_up20   - ea_up0)   * boost;
        down = ea_down0 + (ea_down20 - ea_down0) * boost;
        held = (ea_gout0 + (ea_gout20 - ea_gout0) * boost)
               * (V(gate, VSS) - ea_vh0 - (ea_vh20 - ea_vh0) * boost)
               + ea_gvin * (V(VIN, VSS) - vin_q);
        x = V(vfb, vrefv);
        if (x > 0)
            i_ea = up * tanh(gm * x / up) - held;
        else
            i_ea = down * tanh(gm * x / down) - held;
        I(VIN, gate) <+ on * i_ea;

        // Dropout detector, through the pole of its mirror node. The logistic
        // is written with tanh because exp() overflows for a gate iterate
        // above about 24 V and its derivative turns into NaN.
        i_det = on * (1 - unpowered) * (det_max * 0.5 * (1 - tanh((V(gate, VSS) - det_vg) / (2 * det_vs))) + det_floor
                      + det_gvin * (V(VIN, VSS) - vin_q));
        I(detector, VSS) <+ V(detector, VSS) - i_det / det_max + det_tau * ddt(V(detector, VSS));
        I(vrefv, VSS) <+ det_max * V(detector, VSS);
        I(vrefv, VSS) <+ c_det * ddt(V(gate, VSS)) + c_det_vin * ddt(V(VIN, VSS));

        // correction amplifier into its capacitor, running or held by RUN
        i_ca = run * ca_max * tanh(ca_gm * (V(VREF, vfb) - ca_offset) / ca_max)
               + (on - run) * ca_max_held * tanh(ca_gm_held * (V(VREF, vfb) - ca_offset_held) / ca_max_held)
               + on * (- ca_gout * V(vrefv, VREF) + ca_gvin * (V(VIN, VSS) - vin_q)
                       + (ca_gvin_hi - ca_gvin) * V(VIN, vinlow));
        I(VSS, vrefv) <+ i_ca;
        I(VSS, vrefv) <+ ca_cvin * ddt(V(VIN, VSS));
        I(vrefv, VSS) <+ c_ca * ddt(V(vrefv, VSS));

        // VIN through the pole of the correction amplifier's supply path
        I(vinlow, VSS) <+ V(vinlow, VIN) + ca_tvin * ddt(V(vinlow, VSS));

        // window clamp
        over  = clamp_vs * softplus((V(vrefv, VREF) - clamp_high) / clamp_vs);
        under = clamp_vs * softplus((clamp_low - V(vrefv, VREF)) / clamp_vs);
        i_clamp = clamp_max * (tanh(clamp_gm * under / clamp_max) - tanh(clamp_gm * over / clamp_max));
        I(VSS, vrefv) <+ on * i_clamp;

        // MNV, MNO and MNK; MNV and MNK are measured at HOLD = VIN
        I(vrefv, VREF) <+ overdrive_vrefv * V(vrefv, VREF) / r_vrefv_hold;
        // MNZ: a supply that returns from below 0.5 V finds VREFV empty, as
        // z empties it in about 1 us before HOLD rises, whatever charge it
        // kept through the interruption
        I(vrefv, VSS)  <+ unpowered * c_ca / 1e-6 * V(vrefv, VSS);
        I(VOUT, VSS)   <+ off * V(VOUT, VSS) / r_discharge;
        I(VOUT, VSS)   <+ hold_sink * overdrive * overdrive * tanh(max(V(VOUT, VSS), 0) / 0.1);

        // bias pin, reference pin and the blocks' own supply current
        I(IBIAS, VSS) <+ V(IBIAS, VSS) * (on / r_ibias + off / r_ibias_off);
        I(VREF, VSS)  <+ c_ref * ddt(V(VREF, VSS));
        I(VIN, VREF)  <+ c_vin_ref * ddt(V(VIN, VREF));
        I(VIN, vfb)   <+ c_vin_fb * ddt(V(VIN, vfb));
        I(VOUT, VSS)  <+ c_out * ddt(V(VOUT, VSS));
        I(VIN, VSS)   <+ on * i_q + off * i_off;
    end
endmodule
