`timescale 1ps / 1fs

// a behavioural model, so its clock processes update its state with blocking assignments
/* verilator lint_off BLKSEQ */

// defaults are the block figures at tt; the output pole and the bias time constant are estimates
module trackhold #(
    // tracking path
    parameter real source_resistance_ohm = 200.0,
    parameter real ron_low_ohm = 34.1,
    parameter real ron_high_ohm = 44.6,
    parameter real ron_low_v = 0.25,
    parameter real ron_high_v = 0.55,
    parameter real hold_capacitance_f = 1.1e-12,

    // hold
    parameter real feedthrough = -1.64e-4,
    parameter real lift_v = 0.295,
    parameter real delay_a_s = 0.4188e-9,
    parameter real delay_b_s = 0.4209e-9,

    // held node's own distortion from tracking, the mux kick and the lift: the held difference v reads as
    // v + held_cube_per_v2 v^3 - held_lag_s_per_v2 v^2 dv/dt, with dv/dt taken as the pair closes; the
    // second term is a sampling instant that moves with v^2, which carries most of the third harmonic
    parameter real held_cube_per_v2 = 2.3e-5,
    parameter real held_lag_s_per_v2 = 19.6e-12,

    // mux, each pair its own curve, gain and offset
    parameter real gain_a = 0.3813,
    parameter real gain_b = 0.3813,
    parameter real offset_a_v = 0.175e-3,
    parameter real offset_b_v = 0.176e-3,
    parameter real curve_square_a_per_v = 0.0,
    parameter real curve_square_b_per_v = 0.0,
    parameter real curve_cube_a_per_v2 = -0.0053,
    parameter real curve_cube_b_per_v2 = -0.0053,
    parameter real output_common_mode_v = 0.352,
    parameter real output_time_constant_s = 1.9e-9,

    // wake-up
    parameter real input_common_mode_v = 0.4,
    parameter real bias_time_constant_s = 30e-9,

    parameter real step_s = 10e-12
) (
    input logic CLK, BIAS_EN, DRIVE_EN, CLAMP,
    input real INP, INN,
    output real OUTP, OUTN
);

    localparam real PS = 1e12;
    localparam real NEVER = 1e30;

    // capacitor node of each switch; tracking while the switch conducts, frozen after it opens
    real cap_ap, cap_an, cap_bp, cap_bn;
    real input_at_close_ap, input_at_close_an, input_at_close_bp, input_at_close_bn;
    real slope_at_close_a, slope_at_close_b;
    logic tracking_a, tracking_b;
    logic lifted_a, lifted_b;
    real close_a_ps, close_b_ps;

    real previous_p, previous_n, previous_ps;
    real bias, out_p, out_n;

    function automatic real ron(input real v);
        real slope = (ron_high_ohm - ron_low_ohm) / (ron_high_v - ron_low_v);
        return ron_low_ohm + slope * (v - ron_low_v);
    endfunction

    // dV/dt = (Vin - V) / (Ron(Vin) C), exact for an input that is linear over the step
    function automatic real track(input real v, input real vin_start, input real vin_end, input real seconds);
        real tau = (source_resistance_ohm + ron((vin_start + vin_end) / 2)) * hold_capacitance_f;
        real slope;
        if (seconds <= 0.0) return v;
        slope = (vin_end - vin_start) / seconds;
        return vin_end - slope * tau + (v - vin_start + slope * tau) * $exp(-seconds / tau);
    endfunction

    // dV/dt of a tracking node from the same equation
    function automatic real tracking_slope(input real v, input real vin);
        return (vin - v) / ((source_resistance_ohm + ron(vin)) * hold_capacitance_f);
    endfunction

    function automatic real between(input real start, input real finish, input real fraction);
        return start + (finish - start) * fraction;
    endfunction

    function automatic real held(input real v, input real slope_v_per_s);
        return v + held_cube_per_v2 * v * v * v - held_lag_s_per_v2 * v * v * slope_v_per_s;
    endfunction

    function automatic real curve(input real v, input real square_per_v, input real cube_per_v2);
        return v + square_per_v * v * v + cube_per_v2 * v * v * v;
    endfunction

    initial begin
        cap_ap = input_common_mode_v;
        cap_an = input_common_mode_v;
        cap_bp = input_common_mode_v;
        cap_bn = input_common_mode_v;
        input_at_close_ap = input_common_mode_v;
        input_at_close_an = input_common_mode_v;
        input_at_close_bp = input_common_mode_v;
        input_at_close_bn = input_common_mode_v;
        slope_at_close_a = 0.0;
        slope_at_close_b = 0.0;
        tracking_a = 1'b0;
        tracking_b = 1'b0;
        lifted_a = 1'b0;
        lifted_b = 1'b0;
        close_a_ps = NEVER;
        close_b_ps = NEVER;
        previous_p = input_common_mode_v;
        previous_n = input_common_mode_v;
        previous_ps = 0.0;
        bias = 0.0;
        out_p = 0.0;
        out_n = 0.0;
    end

    // pair A tracks while CLK is high and closes its own delay after the falling edge, pair B the other way
    always @(posedge CLK) begin
        if (DRIVE_EN) begin
            tracking_a = 1'b1;
            lifted_a = 1'b0;
            close_a_ps = NEVER;
            close_b_ps = $realtime + delay_b_s * PS;
        end
    end

    always @(negedge CLK) begin
        if (DRIVE_EN) begin
            tracking_b = 1'b1;
            lifted_b = 1'b0;
            close_b_ps = NEVER;
            close_a_ps = $realtime + delay_a_s * PS;
        end
    end

    // the controller raises DRIVE_EN just after a falling edge, and the driver then starts the pair of that
    // half period at once, so that its first phase is whole
    always @(posedge DRIVE_EN) begin
        if (CLK) begin
            tracking_a = 1'b1;
            lifted_a = 1'b0;
            close_a_ps = NEVER;
        end else begin
            tracking_b = 1'b1;
            lifted_b = 1'b0;
            close_b_ps = NEVER;
        end
    end

    always @(negedge DRIVE_EN) begin
        tracking_a = 1'b0;
        tracking_b = 1'b0;
        close_a_ps = NEVER;
        close_b_ps = NEVER;
    end

    always begin
        real now_ps, seconds, fraction, held_p, held_n, difference, target, settle;
        logic read_b;

        #(step_s * PS);
        now_ps = $realtime;
        seconds = (now_ps - previous_ps) / PS;

        // tracking, up to the closing instant if it falls in this step
        if (tracking_a) begin
            if (close_a_ps <= now_ps) begin
                fraction = (close_a_ps - previous_ps) / (now_ps - previous_ps);
                input_at_close_ap = between(previous_p, INP, fraction);
                input_at_close_an = between(previous_n, INN, fraction);
                cap_ap = track(cap_ap, previous_p, input_at_close_ap, fraction * seconds);
                cap_an = track(cap_an, previous_n, input_at_close_an, fraction * seconds);
                slope_at_close_a = tracking_slope(cap_ap, input_at_close_ap)
                                   - tracking_slope(cap_an, input_at_close_an);
                tracking_a = 1'b0;
                lifted_a = 1'b1;
                close_a_ps = NEVER;
            end else begin
                cap_ap = track(cap_ap, previous_p, INP, seconds);
                cap_an = track(cap_an, previous_n, INN, seconds);
            end
        end
        if (tracking_b) begin
            if (close_b_ps <= now_ps) begin
                fraction = (close_b_ps - previous_ps) / (now_ps - previous_ps);
                input_at_close_bp = between(previous_p, INP, fraction);
                input_at_close_bn = between(previous_n, INN, fraction);
                cap_bp = track(cap_bp, previous_p, input_at_close_bp, fraction * seconds);
                cap_bn = track(cap_bn, previous_n, input_at_close_bn, fraction * seconds);
                slope_at_close_b = tracking_slope(cap_bp, input_at_close_bp)
                                   - tracking_slope(cap_bn, input_at_close_bn);
                tracking_b = 1'b0;
                lifted_b = 1'b1;
                close_b_ps = NEVER;
            end else begin
                cap_bp = track(cap_bp, previous_p, INP, seconds);
                cap_bn = track(cap_bn, previous_n, INN, seconds);
            end
        end
        previous_p = INP;
        previous_n = INN;
        previous_ps = now_ps;

        // bias
        if (BIAS_EN) bias = bias + (1.0 - bias) * (1.0 - $exp(-seconds / bias_time_constant_s));
        else bias = 0.0;

        // held node of the pair being read: feedthrough of the input's change and the lift
        read_b = CLK;
        if (read_b) begin
            held_p = cap_bp + feedthrough * (INP - input_at_close_bp) + (lifted_b ? lift_v : 0.0);
            held_n = cap_bn + feedthrough * (INN - input_at_close_bn) + (lifted_b ? lift_v : 0.0);
            difference = held(held_p - held_n, slope_at_close_b);
            difference = gain_b * curve(difference, curve_square_b_per_v, curve_cube_b_per_v2) + offset_b_v;
        end else begin
            held_p = cap_ap + feedthrough * (INP - input_at_close_ap) + (lifted_a ? lift_v : 0.0);
            held_n = cap_an + feedthrough * (INN - input_at_close_an) + (lifted_a ? lift_v : 0.0);
            difference = held(held_p - held_n, slope_at_close_a);
            difference = gain_a * curve(difference, curve_square_a_per_v, curve_cube_a_per_v2) + offset_a_v;
        end

        // output pole, the tails scaled by the bias, the clamp shorting the outputs at common mode
        settle = 1.0 - $exp(-seconds / output_time_constant_s);
        if (CLAMP) difference = 0.0;
        target = bias * (output_common_mode_v + difference / 2);
        out_p = out_p + (target - out_p) * settle;
        target = bias * (output_common_mode_v - difference / 2);
        out_n = out_n + (target - out_n) * settle;
        if (CLAMP) begin
            out_p = (out_p + out_n) / 2;
            out_n = out_p;
        end
        OUTP = out_p;
        OUTN = out_n;
    end

endmodule
