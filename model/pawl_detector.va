// =============================================================================
// pawl_detector.va  equation model of the PAWL power detector
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pawl_detector(inp, inn, rangesel, vout, stage4);
    inout inp, inn, rangesel, vout, stage4;
    electrical inp, inn, rangesel, vout, stage4;
    electrical noise_node, slow, band, power, lag;
    electrical la1, la2, la3, la4;

    // -------------------------------------------------------------------------
    // parameters
    // -------------------------------------------------------------------------

    // PGA, open-circuit source voltage to the LA1 input
    parameter real pga_gain0       = 0.19    from (0:inf);
    parameter real pga_gain1       = 1.90    from (0:inf);
    parameter real pga_expansion   = 1.9     from (0:inf);
    parameter real pga_power       = 4       from [2:inf);
    parameter real pga_mix         = 1       from [0:1];
    parameter real pga_norm        = 0.625   from (0:inf);
    parameter real pga_tau         = 50e-9   from (0:inf);
    parameter real pga_sign        = 1       from [-1:1];
    parameter real pga_limit       = 0.65    from (0:inf);

    // The PGA bench has a single level past the output limit, so the shape of
    // the limit is set, not fitted, and sharper than that of an LA stage.
    parameter real pga_shape       = 6       from [1:inf);
    parameter real range_threshold = 0.9;

    // band edges per range: one high-pass at the input and one low-pass pole
    // at the output of each limiting stage
    parameter real high_pass0      = 0.5e6   from (0:inf);
    parameter real low_pass0       = 40e6    from (0:inf);
    parameter real high_pass1      = 0.5e6   from (0:inf);
    parameter real low_pass1       = 40e6    from (0:inf);
    parameter real band_frequency  = 10e6    from (0:inf);

    // limiting stage, input to the next input at the band frequency, its
    // pole included; the last drives R4 alone
    parameter real la_gain         = 5.8     from (0:inf);
    parameter real la_gain_last    = 6.0     from (0:inf);
    parameter real la_limit        = 1.0     from (0:inf);
    parameter real la_shape        = 2.5     from [1:inf);

    // rectifier half-pair terms
    parameter real rect_saturation = 10e-6   from (0:inf);
    parameter real rect_offset     = 0.1;
    parameter real rect_scale      = 0.05    from (0:inf);
    parameter real rect_weight     = 1.2     from (0:inf);
    parameter real rect_gradient   = 0       from [0:inf);

    // summing load
    parameter real out_zero        = 0.21;
    parameter real isum_zero       = 10e-6;
    parameter real out_gain        = 19.6e3  from (0:inf);
    parameter real out_curvature   = 0;
    parameter real out_tau         = 60e-9   from (0:inf);

    // equivalent input noise, rms over the noise bandwidth of the path
    parameter real noise0          = 850e-6  from [0:inf);
    parameter real noise1          = 90e-6   from [0:inf);

    // -------------------------------------------------------------------------
    // stage functions
    // -------------------------------------------------------------------------

    // Linear at small input, flat at the limit, with the shape setting how
    // sharply the pair runs out of tail current.
    analog function real limiter;
        input v, gain, limit, shape;
        real v, gain, limit, shape;
        limiter = gain * v / pow(1 + pow(abs(gain * v / limit), shape), 1 / shape);
    endfunction

    // Two unbalanced pairs: each unit device takes its tail once its input
    // passes the offset set by the width ratio. The tail node follows the
    // larger input, so the tail current grows a little with the amplitude.
    analog function real rectifier;
        input v, saturation, offset, scale, gradient;
        real v, saturation, offset, scale, gradient;
        rectifier = saturation * (1 + gradient * abs(v))
                  * (1 / (1 + exp((offset - v) / scale)) + 1 / (1 + exp((offset + v) / scale)));
    endfunction

    real gain, expansion, noise, high_pass, low_pass, norm, pole_norm, noise_bandwidth, vin, vpga, swell;
    real stage0, stage1, stage2, stage3, stage4_v;
    real isum, target;

    analog begin

        // ---------------------------------------------------------------------
        // range and input noise
        // ---------------------------------------------------------------------

        if (V(rangesel) > range_threshold) begin
            gain      = pga_gain1;
            expansion = 0;
            noise     = noise1;
            high_pass = high_pass1;
            low_pass  = low_pass1;
        end else begin
            gain      = pga_gain0;
            expansion = pga_sign;
            noise     = noise0;
            high_pass = high_pass0;
            low_pass  = low_pass0;
        end

        // The noise node is silent in transient. In .noise it adds a white
        // input noise that the band shapes, with the density that gives the
        // input noise over the path's noise bandwidth, referred to the band
        // frequency. Four equal poles pass 5 pi / 32 of their edge, and the
        // high-pass edge takes off pi / 2 of its own.
        pole_norm       = sqrt(1 + pow(band_frequency / low_pass, 2));
        noise_bandwidth = (low_pass * 5 * `M_PI / 32 - high_pass * `M_PI / 2) * pow(pole_norm, 8);
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(noise * noise / noise_bandwidth, "input");

        // ---------------------------------------------------------------------
        // signal path
        // ---------------------------------------------------------------------

        // One high-pass pole, scaled to unit gain at the band frequency
        // where the gains were measured. The slow node follows the input
        // below the edge and is taken off it.
        norm = sqrt(1 + pow(high_pass / band_frequency, 2));
        I(slow) <+ V(slow) - norm * V(inp, inn);
        I(slow) <+ ddt(V(slow)) / (`M_TWO_PI * high_pass);
        I(band) <+ V(band) - (norm * V(inp, inn) - V(slow));

        vin = V(band) + V(noise_node);

        // Range 0 tails near the triode edge at the top of the range, so its
        // gain grows (or falls) with a power of the input, until the output
        // swing runs out at the PGA limit. Part of the growth follows the
        // amplitude, through the mean square on the power node, and part the
        // instantaneous input, scaled to the same fundamental by the norm.
        I(power) <+ V(power) - 2 * V(band) * V(band);
        I(power) <+ pga_tau * ddt(V(power));
        swell = (1 - pga_mix) * pow(max(V(power), 0) / (pga_expansion * pga_expansion), pga_power / 2)
              + pga_mix * pow(abs(vin) / pga_expansion, pga_power) / pga_norm;
        vpga = gain * vin * (1 + expansion * swell);

        // Each limiting stage drives the band-edge capacitors across its
        // output, so its pole follows the limit and rounds the limited wave
        // that the next rectifier sees. The stage gains were measured through
        // that pole at the band frequency, so they are scaled back up.
        stage0 = limiter(vpga, 1, pga_limit, pga_shape);

        I(la1) <+ V(la1) - limiter(stage0, la_gain * pole_norm, la_limit, la_shape);
        I(la1) <+ ddt(V(la1)) / (`M_TWO_PI * low_pass);
        I(la2) <+ V(la2) - limiter(V(la1), la_gain * pole_norm, la_limit, la_shape);
        I(la2) <+ ddt(V(la2)) / (`M_TWO_PI * low_pass);
        I(la3) <+ V(la3) - limiter(V(la2), la_gain * pole_norm, la_limit, la_shape);
        I(la3) <+ ddt(V(la3)) / (`M_TWO_PI * low_pass);
        I(la4) <+ V(la4) - limiter(V(la3), la_gain_last * pole_norm, la_limit, la_shape);
        I(la4) <+ ddt(V(la4)) / (`M_TWO_PI * low_pass);

        stage1   = V(la1);
        stage2   = V(la2);
        stage3   = V(la3);
        stage4_v = V(la4);

        isum = rectifier(stage0,   rect_saturation,               rect_offset, rect_scale, rect_gradient)
             + rectifier(stage1,   rect_saturation,               rect_offset, rect_scale, rect_gradient)
             + rectifier(stage2,   rect_saturation,               rect_offset, rect_scale, rect_gradient)
             + rectifier(stage3,   rect_saturation,               rect_offset, rect_scale, rect_gradient)
             + rectifier(stage4_v, rect_weight * rect_saturation, rect_offset, rect_scale, rect_gradient);

        // ---------------------------------------------------------------------
        // summing load, first-order lag
        // ---------------------------------------------------------------------

        target = out_zero + out_gain * (isum - isum_zero) + out_curvature * pow(isum - isum_zero, 2);
        I(lag) <+ V(lag) - target;
        I(lag) <+ out_tau * ddt(V(lag));

        V(vout)   <+ V(lag);
        V(stage4) <+ stage4_v;
    end

endmodule
