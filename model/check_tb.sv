`timescale 1s / 1ps

// One model instance with its drive, for the checks in check_tb. SCALE multiplies every frequency parameter:
// stepped at TIMESTEP_S, such a copy is the channel stepped at SCALE * TIMESTEP_S.
module check_channel #(
    parameter real SCALE = 1.0,
    parameter bit NOISY = 0
);
`include "params.svh"

    localparam real PI = 3.14159265358979323846;
    localparam real RESET_S = 200.0e-6;

    real differential = 0.0;
    logic settle = 1'b1;
    real vdd = SUPPLY_NOMINAL;
    real iref = IREF_NOMINAL;
    real ilpf = ILPF_NOMINAL;
    real outp, outn;
    integer failures = 0;
    bit unknown_seen = 0;
    bit range_seen = 0;
    string scope;

    fieldpotential_amp #(
        .STAGE1_GAIN(STAGE1_GAIN),
        .STAGE1_HIGHPASS_HZ(SCALE * STAGE1_HIGHPASS_HZ),
        .STAGE1_LOWPASS_HZ(SCALE * STAGE1_LOWPASS_HZ),
        .LPF_GAIN(LPF_GAIN),
        .LPF_HZ_PER_AMPERE(SCALE * LPF_HZ_PER_AMPERE),
        .STAGE2_GAIN(STAGE2_GAIN),
        .STAGE2_HIGHPASS_HZ(SCALE * STAGE2_HIGHPASS_HZ),
        .STAGE2_LOWPASS_HZ(SCALE * STAGE2_LOWPASS_HZ),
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
        .TIMESTEP_S(TIMESTEP_S),
        .SEED(SEED)
    ) dut (
        .inp(0.5 * differential),
        .inn(-0.5 * differential),
        .outp(outp),
        .outn(outn),
        .iref(iref),
        .ilpf(ilpf),
        .settle(settle),
        .vdd(vdd)
    );

    initial scope = $sformatf("%m");

    function automatic bit unknown(input real value);
        return value != value || value > 1.0e30 || value < -1.0e30;
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("failure: %s: %s", scope, message);
    endtask

    // one step of the model; every output is checked for unknowns and for its range
    task automatic step();
        #(TIMESTEP_S);
        if (!unknown_seen && (unknown(outp) || unknown(outn))) begin
            unknown_seen = 1;
            fail($sformatf("unknown output at %g s: outp %g, outn %g", $realtime, outp, outn));
        end else if (!range_seen && iref >= 0.5 * IREF_NOMINAL
                     && (outp < OUTPUT_LOW || outp > OUTPUT_HIGH || outn < OUTPUT_LOW || outn > OUTPUT_HIGH)) begin
            range_seen = 1;
            fail($sformatf("output outside its clip range at %g s: outp %g, outn %g", $realtime, outp, outn));
        end
    endtask

    task automatic hold(input integer steps);
        repeat (steps) step();
    endtask

    // tone released from a settle pulse at its zero crossing; gain by a DFT over whole cycles of the last window
    task automatic tone(input real target, input real amplitude, input real wait_s, input integer cycles,
                        output real frequency, output real gain);
        integer window, delay, n;
        real phase, value, stimulus_re, stimulus_im, response_re, response_im;

        window = $rtoi(cycles / (target * TIMESTEP_S) + 0.5);
        frequency = cycles / (window * TIMESTEP_S);
        delay = $rtoi(wait_s / TIMESTEP_S + 0.5);
        stimulus_re = 0.0;
        stimulus_im = 0.0;
        response_re = 0.0;
        response_im = 0.0;

        differential = 0.0;
        settle = 1'b1;
        hold($rtoi(RESET_S / TIMESTEP_S) + 1);
        settle = 1'b0;

        for (n = 0; n < delay + window; n = n + 1) begin
            phase = 2.0 * PI * frequency * n * TIMESTEP_S;
            differential = amplitude * $sin(phase);
            step();
            if (n >= delay) begin
                value = outp - outn;
                stimulus_re = stimulus_re + differential * $cos(phase);
                stimulus_im = stimulus_im - differential * $sin(phase);
                response_re = response_re + value * $cos(phase);
                response_im = response_im - value * $sin(phase);
            end
        end
        gain = $sqrt(response_re ** 2 + response_im ** 2) / $sqrt(stimulus_re ** 2 + stimulus_im ** 2);
    endtask

endmodule


module check_tb;
`include "params.svh"

    localparam real PI = 3.14159265358979323846;
    localparam real MIDBAND_HZ = 1.0e3;
    localparam real MIDBAND_GAIN = STAGE1_GAIN * LPF_GAIN * STAGE2_GAIN;
    localparam real BRACKET = 1.07;

    // the lower corner, dominated by the high-pass poles, on copies scaled so that it falls near 1 kHz
    localparam real LOWER_SCALE = 1.0e-3 / ((STAGE1_HIGHPASS_HZ + STAGE2_HIGHPASS_HZ) * TIMESTEP_S);

    integer failures = 0;

    check_channel quiet();
    check_channel #(.NOISY(1)) noisy();
    check_channel unbiased();
    check_channel #(.SCALE(LOWER_SCALE)) below();
    check_channel #(.SCALE(LOWER_SCALE)) above();

    task automatic fail(input string message);
        failures = failures + 1;
        $display("failure: %s", message);
    endtask

    function automatic real decibels(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real highpass(input real frequency, input real pole);
        return pole > 0.0 ? (frequency / pole) / $sqrt(1.0 + (frequency / pole) ** 2) : 1.0;
    endfunction

    function automatic real lowpass(input real frequency, input real pole);
        return 1.0 / $sqrt(1.0 + (frequency / pole) ** 2);
    endfunction

    // |H(f)| from the parameters
    function automatic real magnitude(input real frequency, input real ilpf);
        return (MIDBAND_GAIN < 0.0 ? -MIDBAND_GAIN : MIDBAND_GAIN)
               * highpass(frequency, STAGE1_HIGHPASS_HZ) * highpass(frequency, STAGE2_HIGHPASS_HZ)
               * lowpass(frequency, STAGE1_LOWPASS_HZ) * lowpass(frequency, LPF_HZ_PER_AMPERE * ilpf)
               * lowpass(frequency, STAGE2_LOWPASS_HZ);
    endfunction

    // -3 dB from the 1 kHz gain between low and high, by bisection on a log scale
    function automatic real corner(input real low, input real high);
        real target, middle;
        bit rising;
        target = magnitude(MIDBAND_HZ, ILPF_NOMINAL) / $sqrt(2.0);
        rising = magnitude(low, ILPF_NOMINAL) < target;
        repeat (200) begin
            middle = $sqrt(low * high);
            if ((magnitude(middle, ILPF_NOMINAL) < target) == rising) low = middle;
            else high = middle;
        end
        return $sqrt(low * high);
    endfunction

    // -3 dB crossing between two tone gains, linear in dB against log frequency
    function automatic real crossing(input real first_hz, input real first_db, input real second_hz,
                                     input real second_db, input real level_db);
        if ((first_db - level_db) * (second_db - level_db) > 0.0) return 0.0;
        return first_hz * (second_hz / first_hz) ** ((level_db - first_db) / (second_db - first_db));
    endfunction

    task automatic compare(input string name, input real measured, input real expected, input real tolerance,
                           input string unit);
        $display("check: %s %.4g %s against %.4g %s", name, measured, unit, expected, unit);
        if (!(measured >= expected - tolerance && measured <= expected + tolerance))
            fail($sformatf("%s is %.6g %s, expected %.6g +- %.3g", name, measured, unit, expected, tolerance));
    endtask

    task automatic compare_corner(input string name, input real first_hz, input real first_gain,
                                  input real second_hz, input real second_gain, input real reference_gain,
                                  input real expected_hz);
        real level, found;
        level = decibels(reference_gain) - 10.0 * $log10(2.0);
        found = crossing(first_hz, decibels(first_gain), second_hz, decibels(second_gain), level);
        if (found == 0.0)
            fail($sformatf("%s: no -3 dB crossing between %.4g Hz (%.3f dB) and %.4g Hz (%.3f dB), expected %.4g Hz",
                           name, first_hz, decibels(first_gain / reference_gain), second_hz,
                           decibels(second_gain / reference_gain), expected_hz));
        else
            compare(name, found, expected_hz, 0.02 * expected_hz, "Hz");
    endtask

    real lower_hz, upper_hz;
    real midband_hz, midband_gain;
    real upper_hz_found [0:1], upper_gain [0:1];
    real lower_hz_found [0:1], lower_gain [0:1];

    initial begin
        lower_hz = corner(1.0e-6, MIDBAND_HZ);
        upper_hz = corner(MIDBAND_HZ, 1.0e9);

        // the channels act half a step off the model's updates, so the two never race
        #(TIMESTEP_S / 2);

        fork
            begin : quiet_checks
                real frequency, gain, expected, big;
                integer n;
                bit moved;

                // an unknown settle at power-up resets
                quiet.settle = 1'bx;
                quiet.differential = 1.0e-3;
                quiet.hold(50);
                compare("differential output with settle unknown", quiet.outp - quiet.outn, 0.0, 1.0e-6, "V");
                compare("outp with settle unknown", quiet.outp, OUTPUT_COMMON_MODE, 1.0e-6, "V");

                // 1 kHz gain
                quiet.tone(MIDBAND_HZ, 1.0e-3, 2.0e-3, 10, midband_hz, midband_gain);
                compare("1 kHz gain", decibels(midband_gain), decibels(magnitude(midband_hz, ILPF_NOMINAL)), 0.05,
                        "dB");

                // upper corner, either side
                quiet.tone(upper_hz / BRACKET, 1.0e-3, 1.0e-3, 20, upper_hz_found[0], upper_gain[0]);
                quiet.tone(upper_hz * BRACKET, 1.0e-3, 1.0e-3, 20, upper_hz_found[1], upper_gain[1]);

                // the LPF pole follows ilpf
                quiet.ilpf = 2.0 * ILPF_NOMINAL;
                quiet.tone(1.5 * upper_hz, 1.0e-3, 1.0e-3, 20, frequency, gain);
                compare("gain at 1.5 upper corners with twice ilpf", decibels(gain),
                        decibels(magnitude(frequency, 2.0 * ILPF_NOMINAL)), 0.1, "dB");
                quiet.ilpf = ILPF_NOMINAL;

                // settle raised under a running tone
                for (n = 0; n < 3000; n = n + 1) begin
                    quiet.differential = 1.0e-3 * $sin(2.0 * PI * MIDBAND_HZ * n * TIMESTEP_S);
                    quiet.settle = n >= 2500;
                    quiet.step();
                end
                compare("differential output under settle", quiet.outp - quiet.outn, 0.0, 1.0e-6, "V");
                compare("outp under settle", quiet.outp, OUTPUT_COMMON_MODE, 1.0e-6, "V");
                compare("outn under settle", quiet.outn, OUTPUT_COMMON_MODE, 1.0e-6, "V");

                // released on a held input, the high-pass states start from it
                quiet.differential = 2.0e-3;
                quiet.hold(50);
                quiet.settle = 1'b0;
                moved = 0;
                for (n = 0; n < 500; n = n + 1) begin
                    quiet.step();
                    if (quiet.outp - quiet.outn > 1.0e-6 || quiet.outp - quiet.outn < -1.0e-6) moved = 1;
                end
                if (moved) fail("differential output moved after settle fell on a held input");
                quiet.differential = 2.5e-3;
                quiet.hold(300);
                expected = MIDBAND_GAIN * 0.5e-3;
                compare("differential step after release", quiet.outp - quiet.outn, expected,
                        0.01 * (expected < 0.0 ? -expected : expected), "V");

                // clipped outputs
                big = 10.0 * (OUTPUT_HIGH - OUTPUT_LOW) / (MIDBAND_GAIN < 0.0 ? -MIDBAND_GAIN : MIDBAND_GAIN);
                quiet.differential = 2.5e-3 + big;
                quiet.hold(300);
                compare("clipped outp", quiet.outp, MIDBAND_GAIN > 0.0 ? OUTPUT_HIGH : OUTPUT_LOW, 1.0e-9, "V");
                compare("clipped outn", quiet.outn, MIDBAND_GAIN > 0.0 ? OUTPUT_LOW : OUTPUT_HIGH, 1.0e-9, "V");

                // supply coupling, under settle
                quiet.settle = 1'b1;
                quiet.differential = 0.0;
                quiet.hold(100);
                quiet.vdd = SUPPLY_NOMINAL + 0.1;
                quiet.hold(5);
                compare("differential output with 0.1 V on the supply", quiet.outp - quiet.outn,
                        0.1 * SUPPLY_GAIN_DIFFERENTIAL, 1.0e-9, "V");
                compare("output common mode with 0.1 V on the supply", 0.5 * (quiet.outp + quiet.outn),
                        OUTPUT_COMMON_MODE + 0.1 * SUPPLY_GAIN_COMMON, 1.0e-9, "V");
                quiet.vdd = SUPPLY_NOMINAL;
                quiet.hold(5);
            end

            begin : lower_below
                below.tone(LOWER_SCALE * lower_hz / BRACKET, 1.0e-3,
                           10.0 / (2.0 * PI * LOWER_SCALE * (STAGE1_HIGHPASS_HZ < STAGE2_HIGHPASS_HZ ?
                                                             STAGE1_HIGHPASS_HZ : STAGE2_HIGHPASS_HZ)),
                           4, lower_hz_found[0], lower_gain[0]);
            end

            begin : lower_above
                above.tone(LOWER_SCALE * lower_hz * BRACKET, 1.0e-3,
                           10.0 / (2.0 * PI * LOWER_SCALE * (STAGE1_HIGHPASS_HZ < STAGE2_HIGHPASS_HZ ?
                                                             STAGE1_HIGHPASS_HZ : STAGE2_HIGHPASS_HZ)),
                           4, lower_hz_found[1], lower_gain[1]);
            end

            begin : noisy_checks
                real frequency, expected, sum, measured;
                integer n;

                // noise enters ahead of the high-pass states, so settle holds it off the output
                noisy.settle = 1'bx;
                noisy.hold(50);
                compare("noisy differential output with settle unknown", noisy.outp - noisy.outn, 0.0, 1.0e-12,
                        "V");
                noisy.settle = 1'b1;
                noisy.hold(200);
                compare("noisy differential output under settle", noisy.outp - noisy.outn, 0.0, 1.0e-12, "V");

                // output noise over 20 ms after release, against the density integrated over |H|^2 from 50 Hz
                noisy.settle = 1'b0;
                noisy.hold(1000);
                sum = 0.0;
                for (n = 0; n < 20000; n = n + 1) begin
                    noisy.step();
                    sum = sum + (noisy.outp - noisy.outn) ** 2;
                end
                measured = $sqrt(sum / 20000);
                expected = 0.0;
                for (frequency = 50.0; frequency < 100.0 * upper_hz; frequency = frequency * 1.01)
                    expected = expected + NOISE_WHITE ** 2 * (1.0 + NOISE_CORNER_HZ / frequency)
                               * magnitude(frequency, ILPF_NOMINAL) ** 2 * 0.01 * frequency;
                expected = $sqrt(expected);
                compare("output noise", 1.0e3 * measured, 1.0e3 * expected, 0.2e3 * expected, "mVrms");
            end

            begin : unbiased_checks
                integer n;
                bit moved;

                unbiased.iref = 0.4 * IREF_NOMINAL;
                unbiased.settle = 1'b0;
                moved = 0;
                for (n = 0; n < 3000; n = n + 1) begin
                    unbiased.differential = 1.0e-3 * $sin(2.0 * PI * MIDBAND_HZ * n * TIMESTEP_S);
                    unbiased.step();
                    if (unbiased.outp != 0.0 || unbiased.outn != 0.0) moved = 1;
                end
                if (moved) fail("outputs left 0 V without bias");

                unbiased.iref = IREF_NOMINAL;
                unbiased.hold(100);
                compare("outp with bias back", unbiased.outp, OUTPUT_COMMON_MODE, 1.0e-3, "V");
            end
        join

        compare_corner("upper corner", upper_hz_found[0], upper_gain[0], upper_hz_found[1], upper_gain[1],
                       midband_gain, upper_hz);
        compare_corner("lower corner", lower_hz_found[0] / LOWER_SCALE, lower_gain[0],
                       lower_hz_found[1] / LOWER_SCALE, lower_gain[1], midband_gain, lower_hz);

        failures = failures + quiet.failures + noisy.failures + unbiased.failures + below.failures + above.failures;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
