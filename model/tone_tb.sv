`timescale 1s / 1ps

// Tone or recorded stimulus through the model at nominal bias and supply, sampled every step into a text file.
module tone_tb;
`include "params.svh"

    parameter real STEP_S = TIMESTEP_S;
    parameter bit NOISY = 1;

    localparam real PI = 3.14159265358979323846;

    real inp = 0.0;
    real inn = 0.0;
    real outp, outn;
    real iref = IREF_NOMINAL;
    real ilpf = ILPF_NOMINAL;
    real vdd = SUPPLY_NOMINAL;
    logic settle = 1'b1;

    fieldpotential_amp #(
        .STAGE1_GAIN(STAGE1_GAIN),
        .STAGE1_HIGHPASS_HZ(STAGE1_HIGHPASS_HZ),
        .STAGE1_LOWPASS_HZ(STAGE1_LOWPASS_HZ),
        .LPF_GAIN(LPF_GAIN),
        .LPF_HZ_PER_AMPERE(LPF_HZ_PER_AMPERE),
        .STAGE2_GAIN(STAGE2_GAIN),
        .STAGE2_HIGHPASS_HZ(STAGE2_HIGHPASS_HZ),
        .STAGE2_LOWPASS_HZ(STAGE2_LOWPASS_HZ),
        .NOISE_WHITE(NOISY ? NOISE_WHITE : 0.0),
        .NOISE_CORNER_HZ(NOISE_CORNER_HZ),
        .SUPPLY_NOMINAL(SUPPLY_NOMINAL),
        .SUPPLY_GAIN_DIFFERENTIAL(SUPPLY_GAIN_DIFFERENTIAL),
        .SUPPLY_GAIN_COMMON(SUPPLY_GAIN_COMMON),
        .OUTPUT_COMMON_MODE(OUTPUT_COMMON_MODE),
        .OUTPUT_LOW(OUTPUT_LOW),
        .OUTPUT_HIGH(OUTPUT_HIGH),
        .IREF_NOMINAL(IREF_NOMINAL),
        .ILPF_NOMINAL(ILPF_NOMINAL),
        .TIMESTEP_S(STEP_S),
        .SEED(SEED)
    ) dut (
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn),
        .iref(iref),
        .ilpf(ilpf),
        .settle(settle),
        .vdd(vdd)
    );

    real frequency = 1.0e3;
    real amplitude = 1.0e-3;
    real duration = 20.0e-3;
    real settle_s = 200.0e-6;
    real start = 0.0;
    string path, stimulus_path;
    reg [8 * 80 - 1:0] header;
    integer out, stimulus, released, n;
    real value;
    bit playing, more;

    initial begin
        void'($value$plusargs("frequency=%g", frequency));
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("duration=%g", duration));
        void'($value$plusargs("settle=%g", settle_s));
        void'($value$plusargs("start=%g", start));
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tone_tb: no +out=FILE");

        // +stimulus=FILE plays one differential input a step, under a header line "input", instead of the tone;
        // its first sample stands on the input during settle, as an electrode potential would
        playing = $value$plusargs("stimulus=%s", stimulus_path);
        value = 0.0;
        if (playing) begin
            stimulus = $fopen(stimulus_path, "r");
            if (stimulus == 0) $fatal(1, "tone_tb: cannot read %s", stimulus_path);
            if ($fgets(header, stimulus) == 0 || header != "input\n")
                $fatal(1, "tone_tb: %s does not start with the header line input", stimulus_path);
            if ($fscanf(stimulus, "%g", value) != 1) $fatal(1, "tone_tb: %s holds no sample", stimulus_path);
        end

        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "tone_tb: cannot write %s", path);
        $fwrite(out, "time input output outp outn\n");

        // we drive half a step off the model's updates, so the two never race
        released = $rtoi(settle_s / STEP_S + 0.5);
        #(STEP_S / 2);
        // a flag ends the stimulus rather than break, which Icarus 12 does not take
        n = 1;
        more = 1;
        while (more) begin
            settle = n <= released;
            if (!playing)
                value = settle ? 0.0 : amplitude * $sin(2.0 * PI * frequency * (n - released - 1) * STEP_S);
            else if (n > released + 1 && $fscanf(stimulus, "%g", value) != 1)
                more = 0;
            if (more) begin
                inp = 0.5 * value;
                inn = -0.5 * value;
                #(STEP_S);
                if (n * STEP_S >= start)
                    $fwrite(out, "%.12e %.9e %.9e %.9e %.9e\n", n * STEP_S, value, outp - outn, outp, outn);
                n = n + 1;
                more = playing || n * STEP_S <= duration * (1.0 + 1.0e-12);
            end
        end

        $fclose(out);
        $finish;
    end

endmodule
