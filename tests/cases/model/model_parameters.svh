// Model parameters for the runner's test

// Hold loop
localparam real SLEW_RATE = 1.0e7;
localparam real LINEAR_RANGE = 0.15;
localparam real DC_GAIN = 3000.0;
localparam real POLE1 = 1.884955592153876e4;
localparam real POLE2 = 9.424777960769379e8;
localparam real FEEDBACK = 0.97;
localparam real LOAD = 2.4e-12;
localparam real SAMPLE_CAP = 1.0e-12;

// Noise and jitter
localparam real GM1 = 120.0e-6;
localparam real GM2 = 200.0e-6;
localparam real GM3 = 150.0e-6;
localparam real GAMMA = 0.8;
localparam real TEMPERATURE = 358.15;
localparam real JITTER = 0.5e-12;

// Timing
localparam real HOLD_DELAY = 3.0e-9;
localparam real TICK = 0.25e-9;
localparam int SEED = 1;

// Step read-out
localparam real STEP_VOLTS = 0.4;
localparam real HOLD_TIME = 245.0e-9;
localparam real CUT_TIME = 100.0e-9;
localparam real LONG_TIME = 980.0e-9;

// Sine run
localparam real SAMPLE_RATE = 2.0e6;
localparam int SINE_SAMPLES = 4096;
localparam int SINE_CYCLES = 2047;
localparam real SINE_AMPLITUDE = 0.4;
localparam real SINE_JITTER = 0.5e-12;
