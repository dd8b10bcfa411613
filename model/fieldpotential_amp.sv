`timescale 1s / 1ps

// Real-number model of the fieldpotential-amp channel. Every TIMESTEP_S the differential input and its
// input-referred noise pass stage 1, the LPF and stage 2, each a signed gain with one-pole sections. Each
// pole takes its exact update for an input held over the step, so any step size is stable. The LPF pole follows
// ilpf, a high or unknown settle holds both high-pass states at their input, and the outputs are clipped.
module fieldpotential_amp #(
    parameter real STAGE1_GAIN = 36.7,
    parameter real STAGE1_HIGHPASS_HZ = 0.025,
    parameter real STAGE1_LOWPASS_HZ = 90.0e3,
    parameter real LPF_GAIN = 0.965,
    parameter real LPF_HZ_PER_AMPERE = 2.04e12,
    parameter real STAGE2_GAIN = 3.98,
    parameter real STAGE2_HIGHPASS_HZ = 0.012,
    parameter real STAGE2_LOWPASS_HZ = 150.0e3,
    parameter real NOISE_WHITE = 39.0e-9,
    parameter real NOISE_CORNER_HZ = 120.0,
    parameter real SUPPLY_NOMINAL = 1.2,
    parameter real SUPPLY_GAIN_DIFFERENTIAL = 1.0e-5,
    parameter real SUPPLY_GAIN_COMMON = 0.02,
    parameter real OUTPUT_COMMON_MODE = 0.52,
    parameter real OUTPUT_LOW = 0.12,
    parameter real OUTPUT_HIGH = 0.95,
    parameter real IREF_NOMINAL = 500.0e-9,
    parameter real ILPF_NOMINAL = 5.0e-9,
    parameter real TIMESTEP_S = 1.0e-6,
    parameter integer SEED = 1
) (
    input real inp,
    input real inn,
    output real outp,
    output real outn,
    input real iref,
    input real ilpf,
    input logic settle,
    input real vdd
);

    localparam real PI = 3.14159265358979323846;

    // flicker shaping, a pole and a zero every half decade
    localparam integer FLICKER_SECTIONS_MAX = 32;
    localparam real FLICKER_LOW_HZ = 0.1;
    localparam real FLICKER_RATIO = 3.16227766016837933;
    localparam real FLICKER_HIGH_HZ = 1000.0 * NOISE_CORNER_HZ < 0.05 / TIMESTEP_S ?
                                      1000.0 * NOISE_CORNER_HZ : 0.05 / TIMESTEP_S;

    // one-pole decay per step, exp(-2 pi f TIMESTEP_S)
    function automatic real decay(input real frequency);
        decay = frequency > 0.0 ? $exp(-2.0 * PI * frequency * TIMESTEP_S) : 1.0;
    endfunction

    localparam real HIGHPASS1_DECAY = $exp(-2.0 * PI * STAGE1_HIGHPASS_HZ * TIMESTEP_S);
    localparam real STAGE1_DECAY = $exp(-2.0 * PI * STAGE1_LOWPASS_HZ * TIMESTEP_S);
    localparam real HIGHPASS2_DECAY = $exp(-2.0 * PI * STAGE2_HIGHPASS_HZ * TIMESTEP_S);
    localparam real STAGE2_DECAY = $exp(-2.0 * PI * STAGE2_LOWPASS_HZ * TIMESTEP_S);

    function automatic real clip(input real value);
        clip = value < OUTPUT_LOW ? OUTPUT_LOW : value > OUTPUT_HIGH ? OUTPUT_HIGH : value;
    endfunction

    integer seed = SEED;
    integer flicker_sections = 0;
    real flicker_decay [0:FLICKER_SECTIONS_MAX-1];
    real flicker_lowpass [0:FLICKER_SECTIONS_MAX-1];
    real flicker_direct;
    real white_sigma = 0.0;
    real flicker_sigma = 0.0;

    real stage1_highpass = 0.0;
    real stage1_output = 0.0;
    real lpf_output = 0.0;
    real stage2_highpass = 0.0;
    real stage2_output = 0.0;

    real noise, flicker, input_differential, highpass1, highpass2, differential, common;

    // $dist_normal returns integers, so we draw in millionths of a sigma
    function automatic real gaussian();
        gaussian = 1.0e-6 * $dist_normal(seed, 0, 1000000);
    endfunction

    initial begin : noise_setup
        real pole, reference, shaping;
        integer index;

        outp = 0.0;
        outn = 0.0;

        // white floor over the Nyquist band
        white_sigma = NOISE_WHITE * $sqrt(0.5 / TIMESTEP_S);

        // each section is (1 + s/zero)/(1 + s/pole) with zero = pole sqrt(ratio); we scale the white drive of
        // the chain so that its density at a reference inside the span is NOISE_WHITE^2 NOISE_CORNER_HZ/f
        flicker_direct = 1.0 / $sqrt(FLICKER_RATIO);
        pole = FLICKER_LOW_HZ;
        while (pole * $sqrt(FLICKER_RATIO) <= FLICKER_HIGH_HZ && flicker_sections < FLICKER_SECTIONS_MAX) begin
            flicker_decay[flicker_sections] = decay(pole);
            flicker_lowpass[flicker_sections] = 0.0;
            flicker_sections = flicker_sections + 1;
            pole = pole * FLICKER_RATIO;
        end
        reference = FLICKER_LOW_HZ * FLICKER_RATIO ** (0.5 * flicker_sections);
        shaping = 1.0;
        pole = FLICKER_LOW_HZ;
        for (index = 0; index < flicker_sections; index = index + 1) begin
            shaping = shaping * (1.0 + (reference / pole) ** 2 / FLICKER_RATIO) / (1.0 + (reference / pole) ** 2);
            pole = pole * FLICKER_RATIO;
        end
        if (NOISE_CORNER_HZ > 0.0 && flicker_sections > 0)
            flicker_sigma = NOISE_WHITE * $sqrt(NOISE_CORNER_HZ / (reference * shaping) * 0.5 / TIMESTEP_S);
    end

    always begin : step
        integer index;
        real lpf_decay;
        logic reset;

        #(TIMESTEP_S);

        lpf_decay = decay(LPF_HZ_PER_AMPERE * (ilpf > 0.0 ? ilpf : 0.0));
        reset = settle !== 1'b0 || !(iref >= 0.5 * IREF_NOMINAL);

        // input-referred noise, added behind the stage-1 high-pass so that a reset does not hold a sample of
        // it as an offset; the flicker path starts from rest, so below 1/t it is short of its density
        noise = 0.0;
        if (NOISE_WHITE > 0.0) begin
            flicker = flicker_sigma * gaussian();
            for (index = 0; index < flicker_sections; index = index + 1) begin
                flicker_lowpass[index] = flicker_decay[index] * flicker_lowpass[index]
                                         + (1.0 - flicker_decay[index]) * flicker;
                flicker = flicker_direct * flicker + (1.0 - flicker_direct) * flicker_lowpass[index];
            end
            noise = white_sigma * gaussian() + flicker;
        end
        input_differential = inp - inn;

        // stage 1: A1 s/(s + w_hp1) w_lp1/(s + w_lp1)
        if (reset) stage1_highpass = input_differential;
        highpass1 = input_differential - stage1_highpass;
        stage1_highpass = stage1_highpass + (1.0 - HIGHPASS1_DECAY) * highpass1;
        if (!reset) highpass1 = highpass1 + noise;
        stage1_output = STAGE1_DECAY * stage1_output + (1.0 - STAGE1_DECAY) * STAGE1_GAIN * highpass1;

        // LPF: A_lpf w_lpf/(s + w_lpf), w_lpf = 2 pi LPF_HZ_PER_AMPERE ilpf
        lpf_output = lpf_decay * lpf_output + (1.0 - lpf_decay) * LPF_GAIN * stage1_output;

        // stage 2: A2 s/(s + w_hp2) w_lp2/(s + w_lp2)
        if (reset) stage2_highpass = lpf_output;
        highpass2 = lpf_output - stage2_highpass;
        stage2_highpass = stage2_highpass + (1.0 - HIGHPASS2_DECAY) * highpass2;
        stage2_output = STAGE2_DECAY * stage2_output + (1.0 - STAGE2_DECAY) * STAGE2_GAIN * highpass2;

        // outputs with supply coupling
        differential = stage2_output + SUPPLY_GAIN_DIFFERENTIAL * (vdd - SUPPLY_NOMINAL);
        common = OUTPUT_COMMON_MODE + SUPPLY_GAIN_COMMON * (vdd - SUPPLY_NOMINAL);
        // no bias (iref below half of IREF_NOMINAL): both outputs at 0 V, every state at reset
        if (iref >= 0.5 * IREF_NOMINAL) begin
            outp = clip(common + 0.5 * differential);
            outn = clip(common - 0.5 * differential);
        end else begin
            stage1_output = 0.0;
            lpf_output = 0.0;
            stage2_output = 0.0;
            outp = 0.0;
            outn = 0.0;
        end
    end

endmodule
