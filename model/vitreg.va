// -----------------------------------------------------------------------------
// vitreg.va                        behavioural model of the regulator core
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Logic level read against half the input supply
`define LEVEL(node) (0.5 * (1.0 + tanh((V(node) - 0.5 * V(vin)) / logic_width)))

// Drain move about the operating point, levelling off at drain_swing
`define DRAIN(move) (drain_swing * tanh((move) / drain_swing))

// Smooth overdrive, never negative, in a form that never overflows
`define SOFTPLUS(x, width) (max((x), 0.0) + (width) * ln(1.0 + exp(-abs(x) / (width))))

// The die temperature is the voltage of tdie in degrees C, so that a
// transient can ramp it. vitreg_core ties it to the simulator's temperature.
module vitreg_model(vin, gnd, vbg, vout, fb, code5, code4, code3, code2, code1,
                    code0, cal, cmpen, done, cmp, tdie);

    inout vin, gnd, vout, fb, cmp;
    input vbg, code5, code4, code3, code2, code1, code0, cal, cmpen, done, tdie;
    electrical vin, gnd, vbg, vout, fb, code5, code4, code3, code2, code1, code0;
    electrical cal, cmpen, done, cmp, tdie;
    electrical vref, vflt, ampin, gate, mirror, integ, ref_ripple, ntail_ripple, tail_bias, sense_lag;

    // ------------------------------------------------------------------------
    // Offset knobs
    // ------------------------------------------------------------------------
    (* type="instance" *) parameter real dvth_pair = 0.0;
    (* type="instance" *) parameter real dvth_m1   = 0.0;

    // ------------------------------------------------------------------------
    // Reference: Vth/R current, lvt pair, trim segment
    // ------------------------------------------------------------------------
    parameter real tnom        = 27.0;
    parameter real vgs1        = 0.6;
    parameter real vgs1_t1     = 0.0;
    parameter real vgs1_t2     = 0.0;
    parameter real vgs1_dvth   = 1.0;
    parameter real vpair       = 0.7;
    parameter real vpair_t1    = 0.0;
    parameter real vpair_t2    = 0.0;
    parameter real vpair_dvth  = 2.0;
    parameter real vpair_slope = 0.0;
    parameter real trim_gain   = 0.0;
    parameter real trim_fixed  = 0.0;
    parameter real trim_half   = 0.5;
    parameter real ref_g_vin   = 0.0;
    parameter real ref_c_vin   = 0.0;
    parameter real ref_tau     = 0.0 from [0:inf);

    // ------------------------------------------------------------------------
    // Noise densities: V^2/Hz white, V^2 for 1/f
    // ------------------------------------------------------------------------
    parameter real ref_white     = 0.0 from [0:inf);
    parameter real ref_flicker   = 0.0 from [0:inf);
    parameter real filter_white  = 0.0 from [0:inf);
    parameter real filter_flicker = 0.0 from [0:inf);
    parameter real amp_white     = 0.0 from [0:inf);
    parameter real amp_flicker   = 0.0 from [0:inf);

    // ------------------------------------------------------------------------
    // Reference filter and its bypass
    // ------------------------------------------------------------------------
    parameter real r_filter    = 1.0e6  from (0:inf);
    parameter real c_filter    = 1.0e-12;
    parameter real g_bypass    = 0.0;
    parameter real c_inp_vin   = 0.0;
    parameter real c_inp_inp   = 0.0;
    parameter real c_inp_inn   = 0.0;
    parameter real c_inp_gate  = 0.0;

    // ------------------------------------------------------------------------
    // Error amplifier
    // ------------------------------------------------------------------------
    parameter real vin_op      = 1.8;
    parameter real i_tail      = 1.0e-4 from (0:inf);
    parameter real gm_tail     = 0.0;
    parameter real ntail_g_vin = 0.0;
    parameter real ntail_c_vin = 0.0;
    parameter real ntail_tau   = 0.0 from [0:inf);
    parameter real tail_tau    = 0.0 from [0:inf);
    parameter real k_sense     = 0.0;
    parameter real sense_tau   = 0.0 from [0:inf);
    parameter real i_pass_op   = 0.0;
    parameter real i_inp       = 1.0e-5 from (0:inf);
    parameter real i_inn       = 1.0e-5 from (0:inf);
    parameter real i_int       = 1.0e-5 from (0:inf);
    parameter real s_inp       = 0.05   from (0:inf);
    parameter real s_inn       = 0.05   from (0:inf);
    parameter real s_int       = 0.05   from (0:inf);
    parameter real lambda_inp  = 0.0;
    parameter real lambda_inn  = 0.0;
    parameter real lambda_int  = 0.0;
    parameter real v_inp       = 1.1;
    parameter real v_inn       = 1.1;
    parameter real v_int       = 1.0;
    parameter real k_mirror    = 1.0e-3;
    parameter real vth_mirror  = 0.5;
    parameter real ratio_out   = 0.75;
    parameter real c_mirror_vin = 0.0;
    parameter real c_mirror_gnd = 0.0;
    parameter real k_diode     = 1.0e-3;
    parameter real vth_diode   = 0.5;
    parameter real v_mirror    = 0.9;
    parameter real v_gate      = 0.8;
    parameter real g_mirror_vin = 0.0;
    parameter real g_gate_vin  = 0.0;
    parameter real g_gate_gnd  = 0.0;
    parameter real c_amp_vin   = 0.0;
    parameter real c_amp_gnd   = 0.0;

    // ------------------------------------------------------------------------
    // Offset integrator
    // ------------------------------------------------------------------------
    parameter real gm_integ    = 1.0e-4 from (0:inf);
    parameter real i_integ     = 1.0e-5 from (0:inf);
    parameter real g_integ_out = 1.0e-9;
    parameter real c_integ_vin = 0.0;
    parameter real g_integ_vin = 0.0;
    parameter real c_integ_gnd = 1.0e-10 from (0:inf);
    parameter real fast_gain   = 0.0;

    // ------------------------------------------------------------------------
    // Pass device and output, capacitances as a matrix over vin, gate, vout
    // ------------------------------------------------------------------------
    parameter real k_pass      = 1.0e-1;
    parameter real vth_pass    = 0.5;
    parameter real lambda_pass = 0.0;
    parameter real vsd_pass    = 0.7;
    parameter real r_bleed     = 1.0e6  from (0:inf);
    parameter real i_search    = 0.0 from [0:inf);
    parameter real i_last      = 0.0 from [0:inf);
    parameter real v_sink      = 0.2 from (0:inf);
    parameter real c_vin_vin   = 0.0;
    parameter real c_vin_gate  = 0.0;
    parameter real c_vin_vout  = 0.0;
    parameter real c_gate_vin  = 0.0;
    parameter real c_gate_gate = 0.0;
    parameter real c_gate_vout = 0.0;
    parameter real c_vout_vin  = 0.0;
    parameter real c_vout_gate = 0.0;
    parameter real c_vout_vout = 1.0e-9;

    // Smoothing widths
    parameter real logic_width   = 0.02;
    parameter real compare_width = 1.0e-3;
    parameter real smooth_width  = 0.01;
    parameter real drain_swing   = 0.25 from (0:inf);

    real temp_delta, vgs, current_ratio, pair, code, trim, reference;
    real cal_level, cmpen_level, done_level, tail, w_inp, w_inn, w_int, total;
    real id_inp, id_inn, id_int, vsg_mirror, i_mirror, vsg, vsd, overdrive;
    real i_pass, steer;

    analog begin

        // Reference
        temp_delta = V(tdie, gnd) - tnom;
        vgs = vgs1 + vgs1_t1 * temp_delta + vgs1_t2 * temp_delta * temp_delta
              + vgs1_dvth * dvth_m1;
        current_ratio = vgs / (vgs1 + vgs1_t1 * temp_delta + vgs1_t2 * temp_delta * temp_delta);
        pair = vpair + vpair_t1 * temp_delta + vpair_t2 * temp_delta * temp_delta
               + vpair_dvth * dvth_pair + vpair_slope * ln(max(current_ratio, 1.0e-3));

        cal_level   = `LEVEL(cal);
        cmpen_level = `LEVEL(cmpen);
        done_level = `LEVEL(done);
        code = 32.0 * `LEVEL(code5) + 16.0 * `LEVEL(code4) + 8.0 * `LEVEL(code3)
               + 4.0 * `LEVEL(code2) + 2.0 * `LEVEL(code1) + `LEVEL(code0);
        trim = vgs * trim_gain * (trim_fixed + code + trim_half * (1.0 - cal_level));
        reference = pair + trim;

        // Supply path through the mirror: a conductance, and a capacitance
        // whose coupling levels off above 1/(2 pi ref_tau)
        I(ref_ripple, gnd) <+ V(ref_ripple, gnd) + ddt(ref_tau * V(ref_ripple, gnd))
                              - ref_c_vin * ddt(V(vin, gnd));

        // vref sits behind one ohm, so that a noise current there is a noise
        // voltage of the same density.
        I(vref, gnd) <+ V(vref, gnd) - reference - ref_g_vin * (V(vin, gnd) - vin_op)
                        - V(ref_ripple, gnd);
        I(vref, gnd) <+ white_noise(ref_white, "reference");
        I(vref, gnd) <+ flicker_noise(ref_flicker, 1.0, "reference_flicker");

        // Filter, shorted while done is low
        I(vref, vflt) <+ V(vref, vflt) * (1.0 / r_filter + g_bypass * (1.0 - done_level));
        I(vref, vflt) <+ white_noise(filter_white / (r_filter * r_filter), "filter");
        I(vref, vflt) <+ flicker_noise(filter_flicker / (r_filter * r_filter), 1.0, "filter_flicker");
        I(vflt, gnd)  <+ ddt(c_filter * V(vflt, gnd));
        I(vflt, gnd)  <+ ddt(c_inp_vin * V(vin, gnd) + c_inp_inp * V(vflt, gnd)
                             + c_inp_inn * V(fb, gnd) + c_inp_gate * V(gate, gnd));

        // Calibration comparator, held low while cmpen is low
        V(cmp, gnd) <+ V(vin, gnd) * cmpen_level
                       * 0.5 * (1.0 + tanh(V(vref, vbg) / compare_width));

        // Tail current: ntail's supply ripple, in the form of the reference's,
        // through the RC on the tail bias
        I(ntail_ripple, gnd) <+ V(ntail_ripple, gnd) + ddt(ntail_tau * V(ntail_ripple, gnd))
                                - ntail_c_vin * ddt(V(vin, gnd));
        I(tail_bias, gnd) <+ V(tail_bias, gnd) + ddt(tail_tau * V(tail_bias, gnd))
                             - ntail_g_vin * (V(vin, gnd) - vin_op) - V(ntail_ripple, gnd);

        // Pass device, ahead of the tail that its replica feeds
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        overdrive = `SOFTPLUS(vsg - vth_pass, smooth_width);
        // Output conductance about the operating point, so that a short
        // channel with gds over I above 1/VSD is still a positive current.
        i_pass = k_pass * overdrive * overdrive
                 * `SOFTPLUS(1.0 + lambda_pass * (vsd - vsd_pass), 0.05)
                 * tanh(2.0 * vsd / max(overdrive, smooth_width));

        // The replica's current reaches the tail through the sense mirror's
        // low pass, one volt an ampere.
        I(sense_lag, gnd) <+ V(sense_lag, gnd) + ddt(sense_tau * V(sense_lag, gnd))
                             - (i_pass - i_pass_op);
        tail = i_tail + gm_tail * V(tail_bias, gnd) + k_sense * V(sense_lag, gnd);
        tail = `SOFTPLUS(tail, smooth_width * i_tail);

        // Input noise of the whole amplifier, integrator included, on a copy
        // of vflt behind one ohm
        I(ampin, gnd) <+ V(ampin, gnd) - V(vflt, gnd);
        I(ampin, gnd) <+ white_noise(amp_white, "amplifier");
        I(ampin, gnd) <+ flicker_noise(amp_flicker, 1.0, "amplifier_flicker");

        // Input pair and M6 share the tail, in weak inversion
        // Each drain's output conductance weighs its share, so that it
        // returns through the shared tail as in the transistors. The drain
        // term levels off a quarter volt from the operating point, because
        // at power-up the drains sit far from it and an unbounded term
        // stalled the logic bench's first picoseconds.
        w_inp = i_inp * limexp((V(ampin, gnd) - v_inp) / s_inp)
                * (1.0 + lambda_inp * `DRAIN(V(gate, gnd) - v_gate));
        w_inn = i_inn * limexp((V(fb, gnd) - v_inn) / s_inn)
                * (1.0 + lambda_inn * `DRAIN(V(mirror, gnd) - v_mirror));
        w_int = i_int * limexp((V(integ, gnd) - v_int) / s_int)
                * (1.0 + lambda_int * `DRAIN(V(gate, gnd) - v_gate));
        total = w_inp + w_inn + w_int;
        id_inp = tail * w_inp / total;
        id_inn = tail * w_inn / total;
        id_int = tail * w_int / total;

        // Mirror M3 to M4
        vsg_mirror = V(vin, mirror);
        i_mirror = k_mirror * pow(`SOFTPLUS(vsg_mirror - vth_mirror, smooth_width), 2);
        I(vin, mirror)  <+ i_mirror;
        I(mirror, gnd)  <+ id_inn;
        I(vin, mirror)  <+ g_mirror_vin * (V(vin, mirror) - vin_op + v_mirror);
        I(vin, mirror)  <+ ddt(c_mirror_vin * V(vin, mirror));
        I(mirror, gnd)  <+ ddt(c_mirror_gnd * V(mirror, gnd));

        // Gate node: M5 diode, M4 out, M1 and M6 in
        I(vin, gate)  <+ k_diode * pow(`SOFTPLUS(vsg - vth_diode, smooth_width), 2);
        I(vin, gate)  <+ ratio_out * i_mirror;
        I(gate, gnd)  <+ id_inp + id_int;
        I(vin, gate)  <+ g_gate_vin * (V(vin, gate) - vin_op + v_gate);
        I(gate, gnd)  <+ g_gate_gnd * (V(gate, gnd) - v_gate);
        I(vin, gate)  <+ ddt(c_amp_vin * V(vin, gate));
        I(gate, gnd)  <+ ddt(c_amp_gnd * V(gate, gnd));

        // Offset integrator, faster while done is low
        steer = tanh(gm_integ * V(ampin, fb) / i_integ);
        I(gnd, integ) <+ i_integ * steer * (1.0 + fast_gain * (1.0 - done_level));
        I(integ, gnd) <+ g_integ_out * (V(integ, gnd) - v_int);

        // The integrator's own offset against the supply, as a current that
        // vin pushes into integ
        I(gnd, integ) <+ g_integ_vin * (V(vin, gnd) - vin_op);
        I(vin, integ) <+ ddt(c_integ_vin * V(vin, integ));
        I(integ, gnd) <+ ddt(c_integ_gnd * V(integ, gnd));

        // Pass device
        I(vin, vout)  <+ i_pass;
        I(vin, gnd)   <+ ddt(c_vin_vin * V(vin, gnd) + c_vin_gate * V(gate, gnd)
                             + c_vin_vout * V(vout, gnd));
        I(gate, gnd)  <+ ddt(c_gate_vin * V(vin, gnd) + c_gate_gate * V(gate, gnd)
                             + c_gate_vout * V(vout, gnd));
        I(vout, gnd)  <+ ddt(c_vout_vin * V(vin, gnd) + c_vout_gate * V(gate, gnd)
                             + c_vout_vout * V(vout, gnd));

        // Bleed
        I(vout, gnd) <+ V(vout, gnd) / r_bleed;

        // Output sinks of the search, on while cal is high and while done is
        // low, each a current source that fades out near 0 V
        I(vout, gnd) <+ (i_search * cal_level + i_last * (1.0 - done_level))
                        * tanh(V(vout, gnd) / v_sink);
    end

endmodule
