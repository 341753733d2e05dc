`timescale 1ns / 1ps

// Real-number model of one counting channel, from detector charge to HIT, with parameters taken
// from the block runs of benches/model/model.py. The CSA step returns through MP2 as
// I_fb (1 - exp(-V/UT)), which gives both the constant-current return of large events and the
// resistive tail of small ones. The follower, one extra pole and a CR-RC of equal time constants
// make SH_OUT, undershoot included, and a comparator with a pole on rising inputs, a floor below
// rest, hysteresis and two delays makes HIT. States advance in fixed steps by exact exponential
// updates, a charge counts from its own time inside its step, and the model sleeps while the
// channel is at rest.
module channel_model #(
    // tt values with the extracted csa: signoff sim signoff/channel.toml model --corner tt
    parameter real feedback_cap_ff   = 10.65,  // Cf
    parameter real return_current_na = 0.9992, // I_fb
    parameter real tail_voltage_mv   = 21.35,  // UT of MP2's small-signal tail
    parameter real rise_loss_ns      = -72.04, // return lost while the charge arrives, negative if gained
    parameter real follower_gain     = 0.9983,
    parameter real shaper_gain       = 7.768,
    parameter real shaper_tau_ns     = 157.5,
    parameter real shaper_pole_ns    = 36.0,   // follower, amplifier and the CSA's own rise
    parameter real threshold_mv      = 43.32,  // rising trip above the shaper's rest level
    parameter real hysteresis_mv     = 15.87,  // falling trip lies this far below
    parameter real comparator_tau_ns = 85.83,  // pole on rising inputs, so short pulses need more
    parameter real stage_depth_mv    = 10.41,  // node A at its rail, as an input below rest
    parameter real stage_knee_mv     = 52.07,  // node A's e-fold below rest
    parameter real rise_delay_ns     = 17.00,  // what the pole leaves of the rise delay
    parameter real fall_delay_ns     = 57.73,  // d0 of d0 + k / sqrt(falling slope in mV/ns)
    parameter real fall_slope_ns     = 2.876,  // k
    parameter real test_small_fc     = 0.5166,
    parameter real test_large_fc     = 2.048,
    // slow return of the test charge, the selftest design's 5.5 to 6.9 us, not extracted
    parameter real test_return_us    = 6.0,
    parameter real step_ns           = 10.0
) (
    input  logic test_small,   // as the channel's TEST_SMALL (DVDD logic)
    input  logic test_large,   // as TEST_LARGE
    output logic hit           // as HIT
);

    // channel state, in mV away from rest
    real csa_mv = 0.0;          // CSA_OUT below its baseline
    real pole_mv = 0.0;         // follower output behind the extra pole
    real lowpass_mv = 0.0;      // C1 R1 state of the shaper
    real shaper_mv = 0.0;       // SH_OUT above its rest level
    real sensed_mv = 0.0;       // SH_OUT as the comparator's first stage follows it
    real arriving_fc = 0.0;     // charge since the last step
    real returning_fc = 0.0;    // test charge still to flow back
    logic high = 1'b0;          // comparator decision before its delay
    event wake;

    initial hit = 1'b0;

    real step_start = 0.0;      // end of the last step, where the next one starts
    real arriving_phase = 0.0;  // charge times its arrival as a share of the step
    logic sleeping = 1'b0;

    // A charge is taken at its own time inside the step: the step that holds it counts it for the
    // part of the step that follows. An event at a step's end then gives the same levels whether
    // it is seen before or after that step.
    task detector_event(input real charge_fc);
        arriving_fc += charge_fc;
        if (!sleeping)
            arriving_phase += charge_fc * ($realtime - step_start) / step_ns;
        ->wake;
    endtask

    // self-test: full charge on the rising edge, slow return on the falling one
    always @(posedge test_small) detector_event(test_small_fc);
    always @(posedge test_large) detector_event(test_large_fc);
    always @(negedge test_small) begin returning_fc += test_small_fc; ->wake; end
    always @(negedge test_large) begin returning_fc += test_large_fc; ->wake; end

    // MP2 return over a time t: exact solution of dV/dt = -(I_fb / Cf) (1 - exp(-V/UT)), whose
    // small-signal time constant is Cf UT / I_fb (fF mV / nA = ns)
    localparam real tail_ns = feedback_cap_ff * tail_voltage_mv / return_current_na;

    function automatic real csa_return(input real start_mv, input real tail_decay);
        return tail_voltage_mv * $ln(1.0 + ($exp(start_mv / tail_voltage_mv) - 1.0) * tail_decay);
    endfunction

    // First stage below rest: node A nears its rail, so an undershoot reaches the pole only down
    // to stage_depth_mv. The rest level and everything above it pass unchanged.
    function automatic real stage_level(input real level_mv);
        return level_mv < 0.0 ? stage_depth_mv * ($exp(level_mv / stage_knee_mv) - 1.0) : level_mv;
    endfunction

    function automatic bit quiet(input real level_mv);
        return level_mv < 1e-3 && level_mv > -1e-3;
    endfunction

    function automatic bit at_rest();
        return arriving_fc == 0.0 && returning_fc < 1e-6 && quiet(csa_mv) && quiet(pole_mv)
            && quiet(lowpass_mv) && quiet(shaper_mv) && quiet(sensed_mv);
    endfunction

    localparam real shaper_decay = $exp(-step_ns / shaper_tau_ns);
    localparam real comparator_decay = $exp(-step_ns / comparator_tau_ns);
    localparam real pole_decay = shaper_pole_ns > 0.0 ? $exp(-step_ns / shaper_pole_ns) : 0.0;
    localparam real step_tail_decay = $exp(-step_ns / tail_ns);
    localparam real rise_tail_decay = $exp(-rise_loss_ns / tail_ns);
    localparam real test_return_share = 1.0 - $exp(-step_ns / (1000.0 * test_return_us));

    real jump_mv, phase, base_mv, returned_fc, csa_before, held_mv, pole_before, highpass_mv, shaper_before, sensed_before, fraction;

    // A delay shorter than the step would fall before the step that found the crossing, so
    // it is taken as zero there.
    function automatic real later(input real delay_ns);
        return delay_ns > 0.0 ? delay_ns : 0.0;
    endfunction

    always begin
        if (at_rest()) begin
            csa_mv = 0.0;
            pole_mv = 0.0;
            lowpass_mv = 0.0;
            shaper_mv = 0.0;
            sensed_mv = 0.0;
            returning_fc = 0.0;
            sleeping = 1'b1;
            @(wake);
            sleeping = 1'b0;
            step_start = $realtime;
        end
        #(step_ns);
        step_start = $realtime;

        // CSA: MP2 returns the level up to the charge's arrival, the new charge less the return
        // during its rise is added, and MP2 returns the new level for the rest of the step.
        // The rise loss acts on the new charge alone. On a level that is already returning at
        // constant current it would otherwise add the whole return over rise_loss_ns to the step.
        csa_before = csa_mv;
        returned_fc = returning_fc * test_return_share;
        returning_fc -= returned_fc;
        csa_mv -= 1000.0 * returned_fc / feedback_cap_ff;
        jump_mv = 0.0;
        phase = 0.5;
        if (arriving_fc != 0.0) begin
            phase = arriving_phase / arriving_fc;
            csa_mv = csa_return(csa_mv, $exp(-phase * step_ns / tail_ns));
            base_mv = csa_mv > 0.0 ? csa_mv : 0.0;
            jump_mv = csa_return(base_mv + 1000.0 * arriving_fc / feedback_cap_ff, rise_tail_decay)
                - csa_return(base_mv, rise_tail_decay);
            csa_mv = csa_return(csa_mv + jump_mv, $exp(-(1.0 - phase) * step_ns / tail_ns));
        end else
            csa_mv = csa_return(csa_mv, step_tail_decay);
        arriving_fc = 0.0;
        arriving_phase = 0.0;

        // follower, pole and CR-RC, each input held at its mean over the step; a jump counts for
        // the part of the step after the charge arrived
        held_mv = follower_gain * (0.5 * (csa_before + csa_mv) + jump_mv * (0.5 - phase));
        pole_before = pole_mv;
        pole_mv = held_mv + (pole_mv - held_mv) * pole_decay;
        held_mv = 0.5 * (pole_before + pole_mv);
        highpass_mv = held_mv - lowpass_mv;
        shaper_before = shaper_mv;
        shaper_mv = shaper_decay * (shaper_mv + shaper_gain * highpass_mv * step_ns / shaper_tau_ns);
        lowpass_mv = held_mv - highpass_mv * shaper_decay;

        // comparator: a pole on rising inputs, the crossing time inside the step, then its delay
        sensed_before = sensed_mv;
        held_mv = stage_level(0.5 * (shaper_before + shaper_mv));
        sensed_mv = held_mv + (sensed_mv - held_mv) * comparator_decay;
        if (sensed_mv > stage_level(shaper_mv))
            sensed_mv = stage_level(shaper_mv);
        if (!high && sensed_mv > threshold_mv) begin
            high = 1'b1;
            fraction = (threshold_mv - sensed_before) / (sensed_mv - sensed_before);
            hit <= #(later(rise_delay_ns - (1.0 - fraction) * step_ns)) 1'b1;
        end else if (high && sensed_mv < threshold_mv - hysteresis_mv) begin
            high = 1'b0;
            fraction = (threshold_mv - hysteresis_mv - sensed_before) / (sensed_mv - sensed_before);
            hit <= #(later(fall_delay_ns + fall_slope_ns / $sqrt((sensed_before - sensed_mv) / step_ns)
                           - (1.0 - fraction) * step_ns)) 1'b0;
        end
    end

endmodule
