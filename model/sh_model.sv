// Flip-around sample-and-hold model

`timescale 1ns / 1fs

module sh_model #(
    parameter real SLEW_RATE = 1.0e7,
    parameter real LINEAR_RANGE = 0.15,
    parameter real DC_GAIN = 3000.0,
    parameter real POLE1 = 2.0 * 3.141592653589793 * 3.0e3,
    parameter real POLE2 = 2.0 * 3.141592653589793 * 150.0e6,
    parameter real FEEDBACK = 0.97,
    parameter real LOAD = 2.4e-12,
    parameter real SAMPLE_CAP = 1.0e-12,
    parameter real GM1 = 120.0e-6,
    parameter real GM2 = 200.0e-6,
    parameter real GM3 = 150.0e-6,
    parameter real GAMMA = 0.8,
    parameter real TEMPERATURE = 358.15,
    parameter real JITTER = 0.0,
    parameter real HOLD_DELAY = 3.0e-9,
    parameter real TICK = 0.25e-9,
    parameter int SEED = 1,
    parameter int NOISE = 0
) (
    input logic tick,
    input logic clock,
    input real input_volts,
    input real input_slope,
    output real output_volts
);

    // Constants
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.141592653589793;
    localparam real UNIT_STEP = 1.0 / 9007199254740992.0;  // 2^-53, one step of a 53-bit uniform

    // Closed loop
    localparam real LOOP_GAIN = DC_GAIN * FEEDBACK;
    localparam real STATIC_GAIN = LOOP_GAIN / (1.0 + LOOP_GAIN);
    localparam real LINEAR_STEP = LINEAR_RANGE / FEEDBACK;
    localparam real SHARE = (1.0 - FEEDBACK) * SAMPLE_CAP / LOAD;

    // Sampled noise, sigma_n^2 = 2kT [1/Cs + (1 + gm2/gm1 + gm3/gm1) gamma / (beta CL)]
    localparam real NOISE_VARIANCE = 2.0 * BOLTZMANN * TEMPERATURE
        * (1.0 / SAMPLE_CAP + (1.0 + GM2 / GM1 + GM3 / GM1) * GAMMA / (FEEDBACK * LOAD));
    localparam real NOISE_SIGMA = $sqrt(NOISE_VARIANCE);
    localparam real NOISE_SCALE = NOISE * NOISE_SIGMA;

    // Hold start in ticks after the fall
    localparam int HOLD_TICKS = int'(HOLD_DELAY / TICK);

    // Loop matrix M, state x = (y1, vout)
    // y1' = -w1 y1 + w1 a0 beta (vs - vout), vout' = w2 (y1 - vout)
    localparam real M11 = -POLE1;
    localparam real M12 = -POLE1 * LOOP_GAIN;
    localparam real M21 = POLE2;
    localparam real M22 = -POLE2;

    // Phases
    localparam logic [1:0] EQUALISE = 2'd0;
    localparam logic [1:0] WAITING = 2'd1;
    localparam logic [1:0] SLEWING = 2'd2;
    localparam logic [1:0] SETTLING = 2'd3;

    // Weights p, r of exp(M h) = p I + r M
    // Cayley-Hamilton gives this form for any 2 by 2 matrix. With mean eigenvalue m and
    // half spread q, q^2 = ((w2 - w1)/2)^2 - w1 w2 a0 beta, written so to avoid the
    // cancellation of m^2 - det M.
    function automatic real exponential_weight(input real h, input int matrix_part);
        real mean;
        real spread;
        real argument;
        real even;
        real odd;
        real term;
        real fast;
        real slow;
        real decay;
        real angle;
        real identity_weight;
        real matrix_weight;
        mean = 0.5 * (M11 + M22);
        spread = 0.25 * (M11 - M22) * (M11 - M22) + M12 * M21;
        argument = spread * h * h;
        if (argument < 0.01 && argument > -0.01) begin
            // Sum cosh x and sinh(x)/x in x^2 = q^2 h^2 for nearly equal eigenvalues
            // Five terms leave a truncation below 1e-20 for |x^2| < 0.01, and the series
            // holds for a complex pair too, where x^2 is negative.
            even = 1.0;
            odd = 1.0;
            term = 1.0;
            for (int k = 1; k <= 5; k++) begin
                term = term * argument / ((2.0 * k - 1.0) * (2.0 * k));
                even = even + term;
                odd = odd + term / (2.0 * k + 1.0);
            end
            decay = $exp(mean * h);
            matrix_weight = decay * h * odd;
            identity_weight = decay * (even - mean * h * odd);
        end else if (argument > 0.0) begin
            // Take two real eigenvalues, the slow one from det M over the fast one
            fast = mean - $sqrt(spread);
            slow = (M11 * M22 - M12 * M21) / fast;
            matrix_weight = ($exp(slow * h) - $exp(fast * h)) / (slow - fast);
            identity_weight = (slow * $exp(fast * h) - fast * $exp(slow * h)) / (slow - fast);
        end else begin
            // Take a complex pair m +- j w
            angle = $sqrt(-spread);
            decay = $exp(mean * h);
            matrix_weight = decay * $sin(angle * h) / angle;
            identity_weight = decay * ($cos(angle * h) - mean * $sin(angle * h) / angle);
        end
        return (matrix_part != 0) ? matrix_weight : identity_weight;
    endfunction

    // Transition matrix Phi = exp(M h), one entry
    function automatic real transition(input real h, input int row, input int column);
        real entry;
        if (row == 1) entry = (column == 1) ? M11 : M12;
        else entry = (column == 1) ? M21 : M22;
        return exponential_weight(h, 1) * entry + ((row == column) ? exponential_weight(h, 0) : 0.0);
    endfunction

    // Input vector Gamma = M^-1 (Phi - I) B, one entry
    // M^-1 B is minus the equilibrium (G, G) per volt of vs, G the static gain, and M^-1
    // commutes with Phi, so Gamma = (I - Phi) (G, G).
    function automatic real input_weight(input real h, input int row);
        return STATIC_GAIN * (1.0 - transition(h, row, 1) - transition(h, row, 2));
    endfunction

    // Splitmix64 output function
    function automatic logic [63:0] scramble(input logic [63:0] value);
        logic [63:0] mixed;
        mixed = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        return mixed ^ (mixed >> 31);
    endfunction

    // Discretisation over one tick
    localparam real PHI11 = transition(TICK, 1, 1);
    localparam real PHI12 = transition(TICK, 1, 2);
    localparam real PHI21 = transition(TICK, 2, 1);
    localparam real PHI22 = transition(TICK, 2, 2);
    localparam real GAMMA1 = input_weight(TICK, 1);
    localparam real GAMMA2 = input_weight(TICK, 2);

    // State
    logic clock_last = 1'b0;
    logic [1:0] phase = EQUALISE;
    logic [63:0] random_state = 64'(SEED);
    int wait_count = 0;
    real sample_volts = 0.0;
    real held_volts = 0.0;
    real internal_volts = 0.0;

    initial output_volts = 0.0;

    always @(posedge tick) begin
        logic [1:0] next_phase;
        logic [63:0] next_random;
        int next_count;
        real next_sample;
        real next_held;
        real next_internal;
        real first_uniform;
        real second_uniform;
        real radius;
        real timing_normal;
        real noise_normal;
        real timing_error;
        real noise_volts;
        real direction;
        real remaining;
        real slew_time;
        real rest;
        real carried_internal;
        next_phase = phase;
        next_random = random_state;
        next_count = wait_count;
        next_sample = sample_volts;
        next_held = held_volts;
        next_internal = internal_volts;

        if (clock) begin
            // Equalise while the clock is high
            next_phase = EQUALISE;
            next_held = 0.0;
            next_internal = 0.0;
        end else begin
            if (clock_last) begin
                // Draw two normal numbers by Box-Muller, first uniform in (0, 1]
                next_random = random_state + 64'h9E3779B97F4A7C15;
                first_uniform = (scramble(next_random) >> 11) + 1;
                first_uniform = first_uniform * UNIT_STEP;
                next_random = next_random + 64'h9E3779B97F4A7C15;
                second_uniform = scramble(next_random) >> 11;
                second_uniform = second_uniform * UNIT_STEP;
                radius = $sqrt(-2.0 * $ln(first_uniform));
                timing_normal = radius * $cos(2.0 * PI * second_uniform);
                noise_normal = radius * $sin(2.0 * PI * second_uniform);

                // Sample with jitter and noise, vs = vin + delta dvin/dt + n
                timing_error = JITTER * timing_normal;
                noise_volts = NOISE_SCALE * noise_normal;
                next_sample = input_volts + timing_error * input_slope + noise_volts;
                next_count = HOLD_TICKS;
                next_phase = WAITING;
            end

            if (next_phase == WAITING) begin
                if (next_count == 0) begin
                    // Start the hold by charge sharing, vout = vs (1 - beta) Cs / CL
                    next_held = next_sample * SHARE;
                    next_internal = next_held;
                    if (next_sample - next_held > LINEAR_STEP || next_held - next_sample > LINEAR_STEP)
                        next_phase = SLEWING;
                    else
                        next_phase = SETTLING;
                end else begin
                    next_count = next_count - 1;
                end
            end else if (phase == SLEWING) begin
                // Slew toward vs at SR while |vs - vout| > Vlin / beta
                direction = (sample_volts > held_volts) ? 1.0 : -1.0;
                remaining = direction * (sample_volts - held_volts) - LINEAR_STEP;
                slew_time = remaining / SLEW_RATE;
                if (slew_time > TICK) begin
                    // Slew the whole tick
                    next_held = held_volts + direction * SLEW_RATE * TICK;
                end else begin
                    // Hand over inside the tick, with the linear loop at rest (y1 = vout)
                    // The linear response then starts with zero slope, as in the piecewise model of
                    // "Modeling and nonlinear analysis of 14 bit 100MS/s pipelined ADC", section 1.1.
                    // The pause stands for the input pair's soft entry into its linear range.
                    next_held = sample_volts - direction * LINEAR_STEP;
                    carried_internal = next_held;
                    rest = TICK - slew_time;
                    next_internal = transition(rest, 1, 1) * carried_internal
                        + transition(rest, 1, 2) * next_held + input_weight(rest, 1) * sample_volts;
                    next_held = transition(rest, 2, 1) * carried_internal
                        + transition(rest, 2, 2) * next_held + input_weight(rest, 2) * sample_volts;
                    next_phase = SETTLING;
                end
            end else if (phase == SETTLING) begin
                // Step the linear loop, x[n+1] = Phi x[n] + Gamma vs
                next_internal = PHI11 * internal_volts + PHI12 * held_volts + GAMMA1 * sample_volts;
                next_held = PHI21 * internal_volts + PHI22 * held_volts + GAMMA2 * sample_volts;
            end
        end

        // Registers
        clock_last <= clock;
        phase <= next_phase;
        random_state <= next_random;
        wait_count <= next_count;
        sample_volts <= next_sample;
        held_volts <= next_held;
        internal_volts <= next_internal;
        output_volts <= next_held;
    end

endmodule
