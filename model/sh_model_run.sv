// Sample-and-hold model runner

`timescale 1ns / 1fs

module sh_model_run;

    `include "model_parameters.svh"

    localparam real PI = 3.141592653589793;

    // Step timing in ticks
    localparam int STEP_SAMPLE_TICKS = 8;
    localparam int START_TICKS = int'(HOLD_DELAY / TICK);
    localparam int HOLD_READ = int'(HOLD_TIME / TICK);
    localparam int CUT_READ = int'(CUT_TIME / TICK);
    localparam int LONG_READ = int'(LONG_TIME / TICK);
    localparam int LAST_READ = (HOLD_READ > CUT_READ)
        ? ((HOLD_READ > LONG_READ) ? HOLD_READ : LONG_READ)
        : ((CUT_READ > LONG_READ) ? CUT_READ : LONG_READ);
    localparam int STEP_TICKS = STEP_SAMPLE_TICKS + START_TICKS + LAST_READ + 1;

    // Sine timing, 50% duty
    localparam real PERIOD_EXACT = 1.0 / (SAMPLE_RATE * TICK);
    localparam int PERIOD_TICKS = int'(PERIOD_EXACT);
    localparam int HIGH_TICKS = PERIOD_TICKS / 2;
    localparam int SAMPLE_COUNT = int'(SINE_SAMPLES);
    localparam int CYCLE_COUNT = int'(SINE_CYCLES);
    localparam real SINE_FREQUENCY = real'(SINE_CYCLES) / real'(SINE_SAMPLES) * SAMPLE_RATE;
    localparam real SINE_SLOPE = 2.0 * PI * SINE_FREQUENCY * SINE_AMPLITUDE;
    localparam longint SINE_TICKS = longint'(SAMPLE_COUNT) * PERIOD_TICKS;
    localparam real PHASE_STEP = 2.0 * PI / SINE_TICKS;

    // Signals
    logic step_tick = 1'b0;
    logic step_clock = 1'b1;
    real step_input = STEP_VOLTS;
    real step_slope = 0.0;
    real step_output;
    logic sine_tick = 1'b0;
    logic sine_clock = 1'b1;
    real sine_input = 0.0;
    real sine_slope = 0.0;
    real sine_output;

    // Step instance, noiseless
    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(0.0), .HOLD_DELAY(HOLD_DELAY), .TICK(TICK), .SEED(SEED), .NOISE(0)
    ) step_model (
        .tick(step_tick), .clock(step_clock), .input_volts(step_input),
        .input_slope(step_slope), .output_volts(step_output)
    );

    // Sine instance, with noise and jitter
    sh_model #(
        .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .DC_GAIN(DC_GAIN), .POLE1(POLE1),
        .POLE2(POLE2), .FEEDBACK(FEEDBACK), .LOAD(LOAD), .SAMPLE_CAP(SAMPLE_CAP),
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GAMMA(GAMMA), .TEMPERATURE(TEMPERATURE),
        .JITTER(SINE_JITTER), .HOLD_DELAY(HOLD_DELAY), .TICK(TICK), .SEED(SEED), .NOISE(1)
    ) sine_model (
        .tick(sine_tick), .clock(sine_clock), .input_volts(sine_input),
        .input_slope(sine_slope), .output_volts(sine_output)
    );

    // Run the step, then the sine on +sine
    initial begin
        bit sine;
        int sine_ticks;
        int ticks;
        int sample;
        int samples_file;
        int relative;
        real hold_volts;
        real cut_volts;
        real long_volts;
        real angle;
        longint phase;
        sine = $test$plusargs("sine");
        sine_ticks = sine ? SAMPLE_COUNT * PERIOD_TICKS : 0;
        ticks = (sine_ticks > STEP_TICKS) ? sine_ticks : STEP_TICKS;
        samples_file = 0;
        hold_volts = 0.0;
        cut_volts = 0.0;
        long_volts = 0.0;

        // Refuse read-outs before the hold and a sine that the clock cannot hold coherently
        if (HOLD_READ < 0 || CUT_READ < 0 || LONG_READ < 0)
            $fatal(1, "sh_model_run: a read-out time is negative");
        if (sine) begin
            if (PERIOD_TICKS < 4 || PERIOD_EXACT - PERIOD_TICKS > 1.0e-6 * PERIOD_EXACT
                || PERIOD_TICKS - PERIOD_EXACT > 1.0e-6 * PERIOD_EXACT)
                $fatal(1, "sh_model_run: the sample period is %.6f ticks, not a whole number", PERIOD_EXACT);
            if (START_TICKS >= PERIOD_TICKS - HIGH_TICKS)
                $fatal(1, "sh_model_run: the hold delay of %0d ticks fills the hold phase", START_TICKS);
            if (SAMPLE_COUNT < 2 || (SAMPLE_COUNT & (SAMPLE_COUNT - 1)) != 0 || CYCLE_COUNT % 2 != 1)
                $fatal(1, "sh_model_run: %0d samples and %0d cycles are not a power of two and an odd count",
                       SAMPLE_COUNT, CYCLE_COUNT);
            samples_file = $fopen("model_samples.txt", "w");
            if (samples_file == 0) $fatal(1, "sh_model_run: cannot write model_samples.txt");
            $fwrite(samples_file, "held\n");
            $display("sh_model_run: sine of %.6f MHz, %0d samples at %0d ticks a period",
                     SINE_FREQUENCY * 1.0e-6, SAMPLE_COUNT, PERIOD_TICKS);
        end
        $display("sh_model_run: step of %.6f V, hold starts %0d ticks after the fall", STEP_VOLTS, START_TICKS);

        for (int n = 0; n < ticks; n++) begin
            // Drive both instances for tick n at time n TICK
            step_clock = n < STEP_SAMPLE_TICKS;
            if (n < sine_ticks) begin
                sine_clock = (n % PERIOD_TICKS) < HIGH_TICKS;
                // Take the phase in whole ticks, fin n TICK = cycles n / (samples period)
                // A phase formed in reals grows to 1e4 rad, where one rounding step moves the
                // input by 1e-12 V and the simulators round differently.
                phase = (longint'(CYCLE_COUNT) * n) % SINE_TICKS;
                angle = PHASE_STEP * phase;
                sine_input = SINE_AMPLITUDE * $sin(angle);
                sine_slope = SINE_SLOPE * $cos(angle);
            end
            #0.5;
            if (n < STEP_TICKS) step_tick = 1'b1;
            if (n < sine_ticks) sine_tick = 1'b1;
            #0.5;
            step_tick = 1'b0;
            sine_tick = 1'b0;

            // Read the step after the hold starts
            relative = n - STEP_SAMPLE_TICKS - START_TICKS;
            if (relative == HOLD_READ) hold_volts = step_output;
            if (relative == CUT_READ) cut_volts = step_output;
            if (relative == LONG_READ) long_volts = step_output;
            if (n == STEP_TICKS - 1) begin
                $display("step_hold_volts = %.12e", hold_volts);
                $display("step_cut_volts = %.12e", cut_volts);
                $display("step_long_volts = %.12e", long_volts);
            end

            // Write the sine's last held value of each period
            if (n < sine_ticks && n % PERIOD_TICKS == PERIOD_TICKS - 1) begin
                sample = n / PERIOD_TICKS;
                $fwrite(samples_file, "%.12e\n", sine_output);
                if ((sample + 1) % 1024 == 0 || sample + 1 == SAMPLE_COUNT)
                    $display("sh_model_run: %0d of %0d sine samples", sample + 1, SAMPLE_COUNT);
            end
        end

        if (sine) $fclose(samples_file);
        $display("model run done");
        $finish;
    end

endmodule
