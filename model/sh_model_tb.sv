// Sample-and-hold model bench

`timescale 1ns / 1fs

module sh_model_tb;

    // Constants
    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;

    // Common parameters
    localparam real SLEW_RATE = 1.0e7;
    localparam real LINEAR_RANGE = 0.15;
    localparam real DC_GAIN = 3000.0;
    localparam real POLE1 = 2.0 * PI * 3.0e3;
    localparam real FEEDBACK = 0.97;
    localparam real LOAD = 2.4e-12;
    localparam real SAMPLE_CAP = 1.0e-12;
    localparam real GM1 = 120.0e-6;
    localparam real GM2 = 200.0e-6;
    localparam real GM3 = 150.0e-6;
    localparam real GAMMA = 0.8;
    localparam real TEMPERATURE = 358.15;
    localparam real HOLD_DELAY = 3.0e-9;

    // Step cases, one tick and clock for all
    // Each tick is TICK of its own instance, so the five holds differ in seconds. The ticks
    // are chosen so that the real, complex and series branches of the exponential all run.
    localparam int STEP_SAMPLE_TICKS = 8;
    localparam int STEP_HOLD_TICKS = 4800;
    localparam int STEP_TICKS = STEP_SAMPLE_TICKS + STEP_HOLD_TICKS + 4;
    // The timing case puts w2 at 570 times the 8.7 MHz crossover, which moves the dominant
    // pole 0.2% off the one-pole value, and runs w2 TICK = 7.9.
    localparam real TIMING_TICK = 0.25e-9;
    localparam real TIMING_POLE2 = 2.0 * PI * 5.0e9;
    localparam real TIMING_STEP = 0.4;
    localparam real REAL_TICK = 2.5e-9;
    localparam real REAL_POLE2 = 2.0 * PI * 100.0e6;
    localparam real REAL_STEP = 0.35;
    localparam real COMPLEX_TICK = 5.0e-9;
    localparam real COMPLEX_POLE2 = 2.0 * PI * 20.0e6;
    localparam real COMPLEX_STEP = -0.3;
    localparam real DOUBLE_TICK = 1.0e-9;
    localparam real DOUBLE_POLE2 = 2.0 * PI * 40.0e6;
    localparam real DOUBLE_STEP = 0.25;
    localparam real SMALL_TICK = 2.5e-9;
    localparam real SMALL_POLE2 = 2.0 * PI * 100.0e6;
    localparam real SMALL_STEP = 0.1;

    // Gain that puts both closed-loop poles on one point, (w1 + w2)^2 = 4 w1 w2 (1 + a0 beta)
    localparam real DOUBLE_GAIN = ((POLE1 + DOUBLE_POLE2) * (POLE1 + DOUBLE_POLE2)
        / (4.0 * POLE1 * DOUBLE_POLE2) - 1.0) / FEEDBACK;

    // Sampled cases, a clock period of 256 ticks of 1 ns
    localparam real SAMPLED_TICK = 1.0e-9;
    localparam real SAMPLED_POLE2 = 2.0 * PI * 150.0e6;
    localparam int PERIOD_TICKS = 256;
    localparam int HIGH_TICKS = 16;
    localparam int SAMPLES = 16384;
    localparam real NOISE_INPUT = 0.1;
    localparam int SINE_CYCLES = SAMPLES / 2 - 1;
    localparam real SINE_AMPLITUDE = 0.4;
    localparam real SINE_JITTER = 50.0e-12;
    localparam real SINE_FREQUENCY = SINE_CYCLES / (SAMPLES * PERIOD_TICKS * SAMPLED_TICK);
    localparam real SINE_SLOPE = 2.0 * PI * SINE_FREQUENCY * SINE_AMPLITUDE;
    localparam longint SINE_TICKS = longint'(SAMPLES) * PERIOD_TICKS;
    localparam real PHASE_STEP = 2.0 * PI / SINE_TICKS;

    // Trace rows
    localparam int TIMING = 0;
    localparam int REAL = 1;
    localparam int COMPLEX = 2;
    localparam int DOUBLE = 3;
    localparam int SMALL = 4;

    // Limits
    localparam real EXACT_LIMIT = 1.0e-9;
    localparam real ZERO_LIMIT = 1.0e-12;
    localparam real TIME_CONSTANT_LIMIT = 0.01;

    int failures = 0;
    int cases = 0;

    // Step signals
    logic step_tick = 1'b0;
    logic step_clock = 1'b1;
    real timing_input = TIMING_STEP;
    real real_input = REAL_STEP;
    real complex_input = COMPLEX_STEP;
    real double_input = DOUBLE_STEP;
    real small_input = SMALL_STEP;
    real step_slope = 1.0e6;  // ignored, since JITTER = 0
    real timing_output;
    real real_output;
    real complex_output;
    real double_output;
    real small_output;
    real traces [0:4][0:STEP_TICKS-1];

    // Sampled signals
    logic sampled_tick = 1'b0;
    logic sampled_clock = 1'b1;
    real noise_input = NOISE_INPUT;
    real noise_slope = 0.0;
    real sine_input = 0.0;
    real sine_slope = 0.0;
    real noise_output;
    real jittered_output;
    real clean_output;
    real noise_held [0:SAMPLES-1];
    real jittered_held [0:SAMPLES-1];
    real clean_held [0:SAMPLES-1];

    // Step instances
    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(TIMING_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(TIMING_TICK), .SEED(11), .NOISE(0)
    ) timing_model (
        .tick(step_tick), .clock(step_clock), .input_volts(timing_input),
        .input_slope(step_slope), .output_volts(timing_output)
    );

    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(REAL_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(REAL_TICK), .SEED(12), .NOISE(0)
    ) real_model (
        .tick(step_tick), .clock(step_clock), .input_volts(real_input),
        .input_slope(step_slope), .output_volts(real_output)
    );

    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(COMPLEX_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(COMPLEX_TICK), .SEED(13), .NOISE(0)
    ) complex_model (
        .tick(step_tick), .clock(step_clock), .input_volts(complex_input),
        .input_slope(step_slope), .output_volts(complex_output)
    );

    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DOUBLE_GAIN), .POLE1(POLE1),
        .POLE2(DOUBLE_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(DOUBLE_TICK), .SEED(14), .NOISE(0)
    ) double_model (
        .tick(step_tick), .clock(step_clock), .input_volts(double_input),
        .input_slope(step_slope), .output_volts(double_output)
    );

    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(SMALL_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(SMALL_TICK), .SEED(15), .NOISE(0)
    ) small_model (
        .tick(step_tick), .clock(step_clock), .input_volts(small_input),
        .input_slope(step_slope), .output_volts(small_output)
    );

    // Sampled instances
    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(SAMPLED_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(SAMPLED_TICK), .SEED(21), .NOISE(1)
    ) noise_model (
        .tick(sampled_tick), .clock(sampled_clock), .input_volts(noise_input),
        .input_slope(noise_slope), .output_volts(noise_output)
    );

    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(SAMPLED_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(SINE_JITTER), .HOLD_DELAY(HOLD_DELAY), .TICK(SAMPLED_TICK), .SEED(22), .NOISE(0)
    ) jittered_model (
        .tick(sampled_tick), .clock(sampled_clock), .input_volts(sine_input),
        .input_slope(sine_slope), .output_volts(jittered_output)
    );

    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(SAMPLED_POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(SAMPLED_TICK), .SEED(22), .NOISE(0)
    ) clean_model (
        .tick(sampled_tick), .clock(sampled_clock), .input_volts(sine_input),
        .input_slope(sine_slope), .output_volts(clean_output)
    );

    // Static gain, a0 beta / (1 + a0 beta)
    function automatic real static_gain(input real gain);
        return gain * FEEDBACK / (1.0 + gain * FEEDBACK);
    endfunction

    // Hold start in ticks after the fall
    function automatic int hold_start(input real tick_seconds);
        return $rtoi(HOLD_DELAY / tick_seconds + 0.5);
    endfunction

    // Noiseless step response t seconds after the hold starts
    // The charge-sharing start v0 = vs (1 - beta) Cs / CL slews at SR down to a step of
    // Vlin / beta, and the loop then settles from there with the slope SR. A start within
    // Vlin / beta settles from v0 with zero slope. The closed-loop poles are the roots of
    // s^2 + (w1 + w2) s + w1 w2 (1 + a0 beta).
    function automatic real step_response(input real t, input real volts, input real gain,
                                          input real pole2);
        real start;
        real final_volts;
        real threshold;
        real direction;
        real slew_time;
        real error;
        real slope;
        real since;
        real linear;
        real constant;
        real discriminant;
        real fast;
        real slow;
        real fast_part;
        real slow_part;
        real damping;
        real ringing;
        real sine_part;
        start = volts * (1.0 - FEEDBACK) * SAMPLE_CAP / LOAD;
        final_volts = static_gain(gain) * volts;
        threshold = LINEAR_RANGE / FEEDBACK;
        direction = (volts > start) ? 1.0 : -1.0;
        if (direction * (volts - start) > threshold) begin
            slew_time = (direction * (volts - start) - threshold) / SLEW_RATE;
            if (t <= slew_time) return start + direction * SLEW_RATE * t;
            // The linear response starts from rest at the hand-over
            error = volts - direction * threshold - final_volts;
            slope = 0.0;
            since = t - slew_time;
        end else begin
            error = start - final_volts;
            slope = 0.0;
            since = t;
        end
        linear = POLE1 + pole2;
        constant = POLE1 * pole2 * (1.0 + gain * FEEDBACK);
        discriminant = linear * linear - 4.0 * constant;
        if (discriminant > 1.0e-14 * linear * linear) begin
            // Take two real poles
            slow = 0.5 * (-linear + $sqrt(discriminant));
            fast = 0.5 * (-linear - $sqrt(discriminant));
            fast_part = (slope - slow * error) / (fast - slow);
            slow_part = error - fast_part;
            return final_volts + slow_part * $exp(slow * since) + fast_part * $exp(fast * since);
        end else if (discriminant < -1.0e-14 * linear * linear) begin
            // Take a complex pair
            damping = -0.5 * linear;
            ringing = 0.5 * $sqrt(-discriminant);
            sine_part = (slope - damping * error) / ringing;
            return final_volts + $exp(damping * since)
                * (error * $cos(ringing * since) + sine_part * $sin(ringing * since));
        end else begin
            // Take a double pole
            damping = -0.5 * linear;
            return final_volts + (error + (slope - damping * error) * since) * $exp(damping * since);
        end
    endfunction

    // Run the step instances over one sample and one hold
    task automatic run_steps();
        for (int n = 0; n < STEP_TICKS; n++) begin
            step_clock = (n < STEP_SAMPLE_TICKS || n >= STEP_SAMPLE_TICKS + STEP_HOLD_TICKS);
            #0.5 step_tick = 1'b1;
            #0.5 step_tick = 1'b0;
            traces[TIMING][n] = timing_output;
            traces[REAL][n] = real_output;
            traces[COMPLEX][n] = complex_output;
            traces[DOUBLE][n] = double_output;
            traces[SMALL][n] = small_output;
        end
    endtask

    // Run the sampled instances, recording the last held value of each period
    task automatic run_sampled();
        int sample;
        longint phase;
        for (int n = 0; n < SAMPLES * PERIOD_TICKS; n++) begin
            sampled_clock = (n % PERIOD_TICKS) < HIGH_TICKS;
            // Take the phase in whole ticks, so that both simulators round it alike
            phase = (longint'(SINE_CYCLES) * n) % SINE_TICKS;
            sine_input = SINE_AMPLITUDE * $sin(PHASE_STEP * phase);
            sine_slope = SINE_SLOPE * $cos(PHASE_STEP * phase);
            #0.5 sampled_tick = 1'b1;
            #0.5 sampled_tick = 1'b0;
            if (n % PERIOD_TICKS == PERIOD_TICKS - 1) begin
                sample = n / PERIOD_TICKS;
                noise_held[sample] = noise_output;
                jittered_held[sample] = jittered_output;
                clean_held[sample] = clean_output;
            end
        end
    endtask

    // Report one case
    task automatic report(input string name, input bit passed, input string figures);
        cases++;
        if (!passed) failures++;
        $display("sh_model_tb: %s %s, %s", passed ? "PASS" : "FAIL", name, figures);
    endtask

    // Compare a step trace with its closed form
    task automatic check_closed_form(input string name, input int row,
                                     input real volts, input real gain, input real pole2,
                                     input real tick_seconds);
        int start;
        int rise;
        real expected;
        real deviation;
        real worst;
        real outside;
        start = STEP_SAMPLE_TICKS + hold_start(tick_seconds);
        rise = STEP_SAMPLE_TICKS + STEP_HOLD_TICKS;
        worst = 0.0;
        outside = 0.0;
        for (int n = 0; n < STEP_TICKS; n++) begin
            if (n < start || n >= rise) begin
                // Expect the equalised zero outside the hold
                if (traces[row][n] > outside) outside = traces[row][n];
                if (-traces[row][n] > outside) outside = -traces[row][n];
            end else begin
                expected = step_response((n - start) * tick_seconds, volts, gain, pole2);
                deviation = traces[row][n] - expected;
                if (deviation < 0.0) deviation = -deviation;
                if (deviation > worst) worst = deviation;
            end
        end
        report(name, worst <= EXACT_LIMIT && outside <= ZERO_LIMIT,
               $sformatf("largest deviation from the closed form %.3e V over %0d ticks (limit %.0e V), largest output outside the hold %.3e V, end of hold %.9f V",
                         worst, rise - start, EXACT_LIMIT, outside, traces[row][rise - 1]));
    endtask

    // Measure the slewing end and the linear time constant of a step
    task automatic check_timing();
        int start;
        int handover;
        int first;
        int second;
        real charge_share;
        real threshold;
        real slew_time;
        real measured_slew;
        real increment;
        real final_volts;
        real first_error;
        real second_error;
        real measured_constant;
        real expected_constant;
        real constant_deviation;
        bit passed;
        start = STEP_SAMPLE_TICKS + hold_start(TIMING_TICK);
        charge_share = TIMING_STEP * (1.0 - FEEDBACK) * SAMPLE_CAP / LOAD;
        threshold = LINEAR_RANGE / FEEDBACK;
        slew_time = (TIMING_STEP - charge_share - threshold) / SLEW_RATE;
        passed = 1'b1;

        // Check the zero before the hold and the charge-sharing start
        if (traces[TIMING][start - 1] != 0.0) passed = 1'b0;
        if ((traces[TIMING][start] - charge_share) > ZERO_LIMIT
            || (charge_share - traces[TIMING][start]) > ZERO_LIMIT) passed = 1'b0;

        // Find the first tick that rises by less than SR TICK
        handover = 0;
        for (int k = 1; k < STEP_HOLD_TICKS - hold_start(TIMING_TICK); k++) begin
            increment = traces[TIMING][start + k] - traces[TIMING][start + k - 1];
            if (handover == 0 && increment < SLEW_RATE * TIMING_TICK * (1.0 - 1.0e-6)) handover = k;
        end
        measured_slew = handover * TIMING_TICK;
        if (handover == 0 || measured_slew - slew_time > TIMING_TICK
            || slew_time - measured_slew > TIMING_TICK) passed = 1'b0;

        // Read the error 40 ns and 120 ns after the slewing against the end of the hold
        final_volts = traces[TIMING][STEP_SAMPLE_TICKS + STEP_HOLD_TICKS - 1];
        first = start + handover + $rtoi(40.0e-9 / TIMING_TICK);
        second = start + handover + $rtoi(120.0e-9 / TIMING_TICK);
        first_error = final_volts - traces[TIMING][first];
        second_error = final_volts - traces[TIMING][second];
        if (first_error > 0.0 && second_error > 0.0 && first_error > second_error)
            measured_constant = (second - first) * TIMING_TICK / $ln(first_error / second_error);
        else
            measured_constant = 0.0;

        // Compare with the one-pole closed loop, tau = 1 / (w1 (1 + a0 beta))
        expected_constant = 1.0 / (POLE1 * (1.0 + DC_GAIN * FEEDBACK));
        constant_deviation = measured_constant / expected_constant - 1.0;
        if (constant_deviation > TIME_CONSTANT_LIMIT || constant_deviation < -TIME_CONSTANT_LIMIT)
            passed = 1'b0;
        report("step timing", passed,
               $sformatf("slewing ends by tick %0d at %.3f ns against %.3f ns, time constant %.4f ns against %.4f ns (%.3f%%, limit 1%%), start %.6f V against %.6f V",
                         handover, measured_slew * 1.0e9, slew_time * 1.0e9,
                         measured_constant * 1.0e9, expected_constant * 1.0e9,
                         100.0 * constant_deviation, traces[TIMING][start], charge_share));
    endtask

    // Compare the variance of held noise with sigma_n^2
    // The variance estimate of N normal samples has a relative spread of sqrt(2/N), 1.1% at
    // N = 16384, so the limit is four times that.
    task automatic check_noise();
        real gain;
        real expected;
        real mean;
        real variance;
        real ratio;
        real limit;
        real mean_limit;
        bit passed;
        gain = static_gain(DC_GAIN);
        expected = 2.0 * BOLTZMANN * TEMPERATURE * (1.0 / SAMPLE_CAP
            + (1.0 + GM2 / GM1 + GM3 / GM1) * GAMMA / (FEEDBACK * LOAD));
        mean = 0.0;
        for (int k = 0; k < SAMPLES; k++) mean += noise_held[k];
        mean = mean / SAMPLES;
        variance = 0.0;
        for (int k = 0; k < SAMPLES; k++) variance += (noise_held[k] - mean) * (noise_held[k] - mean);
        variance = variance / (SAMPLES - 1);
        ratio = variance / (gain * gain * expected);
        limit = 4.0 * $sqrt(2.0 / SAMPLES);
        mean_limit = 4.0 * gain * $sqrt(expected / SAMPLES);
        passed = (ratio - 1.0 <= limit) && (1.0 - ratio <= limit)
            && (mean - gain * NOISE_INPUT <= mean_limit) && (gain * NOISE_INPUT - mean <= mean_limit);
        report("sampled noise", passed,
               $sformatf("%0d held samples, sigma %.2f uV against %.2f uV times the static gain, variance ratio %.4f (limit 1 +- %.4f), mean offset %.2e V (limit %.2e V)",
                         SAMPLES, 1.0e6 * $sqrt(variance) / gain, 1.0e6 * $sqrt(expected), ratio,
                         limit, mean - gain * NOISE_INPUT, mean_limit));
    endtask

    // Compare the variance of the jitter error with (2 pi fin A_rms sigma_t)^2
    // The error is g dv/dt with g normal and the slope a sampled cosine, whose fourth moment
    // is 3/2 times its squared second moment, so the estimate spreads by sqrt(3/N), 1.4% at
    // N = 16384, and the limit is four times that.
    task automatic check_jitter();
        real gain;
        real expected;
        real difference;
        real mean;
        real variance;
        real ratio;
        real limit;
        gain = static_gain(DC_GAIN);
        expected = 2.0 * PI * SINE_FREQUENCY * SINE_AMPLITUDE / $sqrt(2.0) * SINE_JITTER;
        expected = gain * gain * expected * expected;
        mean = 0.0;
        for (int k = 0; k < SAMPLES; k++) mean += jittered_held[k] - clean_held[k];
        mean = mean / SAMPLES;
        variance = 0.0;
        for (int k = 0; k < SAMPLES; k++) begin
            difference = jittered_held[k] - clean_held[k] - mean;
            variance += difference * difference;
        end
        variance = variance / (SAMPLES - 1);
        ratio = variance / expected;
        limit = 4.0 * $sqrt(3.0 / SAMPLES);
        report("sampling jitter", (ratio - 1.0 <= limit) && (1.0 - ratio <= limit),
               $sformatf("%0d held samples of %.4f MHz, error %.2f uV rms against %.2f uV, variance ratio %.4f (limit 1 +- %.4f)",
                         SAMPLES, SINE_FREQUENCY * 1.0e-6, 1.0e6 * $sqrt(variance),
                         1.0e6 * $sqrt(expected), ratio, limit));
    endtask

    initial begin
        $display("sh_model_tb: running five steps of %0d ticks", STEP_TICKS);
        run_steps();
        check_timing();
        check_closed_form("closed form, real poles", REAL, REAL_STEP, DC_GAIN, REAL_POLE2, REAL_TICK);
        check_closed_form("closed form, complex poles", COMPLEX, COMPLEX_STEP, DC_GAIN, COMPLEX_POLE2, COMPLEX_TICK);
        check_closed_form("closed form, double pole", DOUBLE, DOUBLE_STEP, DOUBLE_GAIN, DOUBLE_POLE2, DOUBLE_TICK);
        check_closed_form("closed form, step without slewing", SMALL, SMALL_STEP, DC_GAIN, SMALL_POLE2, SMALL_TICK);
        $display("sh_model_tb: running %0d samples of noise and jitter", SAMPLES);
        run_sampled();
        check_noise();
        check_jitter();
        if (failures > 0) $fatal(1, "sh_model_tb: %0d of %0d cases failed", failures, cases);
        $display("sh_model_tb: all %0d cases passed", cases);
        $finish;
    end

endmodule
