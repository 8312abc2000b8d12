`timescale 1ns / 1ps

module okemod_model #(
    // reference and clock
    parameter real VREF = 1.5,
    parameter real F_CLK = 256.0e3,
    parameter real T_GAP = 20.0e-9,
    parameter real TEMP_C = 27.0,

    // integrator 1, capacitors per side
    parameter real CS1 = 1.0e-12,
    parameter real CI1 = 3.0e-12,
    parameter real CP1 = 96.0e-15,
    parameter real CG1 = 128.0e-15,

    // ota1: gain in v/v, slew in v/s, densities in v/rthz, flicker at 1 hz
    parameter real A1 = 3370.0,
    parameter real GBW1 = 4.9e6,
    parameter real SR1 = 3.1e6,
    parameter real EN1 = 31.6e-9,
    parameter real KF1 = 7.0e-6,

    // integrator 2 and ota2
    parameter real CS2 = 0.25e-12,
    parameter real CI2 = 0.5e-12,
    parameter real CP2 = 14.6e-15,
    parameter real CG2 = 4.8e-15,
    parameter real A2 = 1020.0,
    parameter real GBW2 = 6.5e6,
    parameter real SR2 = 3.6e6,
    parameter real EN2 = 73.0e-9,

    // adder and comparator
    parameter real CF0 = 51.0e-15,
    parameter real CF1 = 302.0e-15,
    parameter real CF2 = 302.0e-15,
    parameter real VOS_CMP = 0.0,

    // offset at the modulator input, code 32, and trim step
    parameter real OFFSET_MV = 0.0,
    parameter real TRIM_LSB_MV = 0.43,

    parameter int SEED = 1,
    parameter int NOISE = 1
) (
    input logic clk,
    input logic cal,
    input logic [5:0] trim,
    input real vin,
    output logic bs
);

    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;
    localparam real KT = K_BOLTZMANN * (TEMP_C + 273.15);
    localparam real T_PHASE = 0.5 / F_CLK - T_GAP;

    // feedback factors of each amplifier in its two networks
    localparam real BETA1_P2 = CI1 / (CI1 + CS1 + CP1 + CG1);
    localparam real BETA1_P1 = CI1 / (CI1 + CG1);
    localparam real BETA2_P2 = CI2 / (CI2 + CS2 + CP2 + CG2);
    localparam real BETA2_P1 = CI2 / (CI2 + CG2);

    // sampled rms noise, differential
    localparam real SIGMA_CS1 = $sqrt(2.0 * KT / CS1);
    localparam real SIGMA_CS2 = $sqrt(2.0 * KT / CS2);
    localparam real SIGMA_CS2_BOTH = $sqrt(2.0) * SIGMA_CS2;
    localparam real SIGMA_ADDER = $sqrt(2.0 * KT / (CF0 + CF1 + CF2));
    localparam real SIGMA_OTA1_P2 = EN1 * $sqrt(PI / 2.0 * BETA1_P2 * GBW1);
    localparam real SIGMA_OTA1_P1 = EN1 * $sqrt(PI / 2.0 * BETA1_P1 * GBW1);
    localparam real SIGMA_OTA2_P2 = EN2 * $sqrt(PI / 2.0 * BETA2_P2 * GBW2);
    localparam real SIGMA_OTA2_P1 = EN2 * $sqrt(PI / 2.0 * BETA2_P1 * GBW2);

    // settling time constants, and the part of a small step left at the end of a phase
    localparam real TAU1_P1 = 1.0 / (2.0 * PI * BETA1_P1 * GBW1);
    localparam real TAU1_P2 = 1.0 / (2.0 * PI * BETA1_P2 * GBW1);
    localparam real TAU2_P1 = 1.0 / (2.0 * PI * BETA2_P1 * GBW2);
    localparam real TAU2_P2 = 1.0 / (2.0 * PI * BETA2_P2 * GBW2);
    localparam real LEFT1_P1 = $exp(-T_PHASE / TAU1_P1);
    localparam real LEFT1_P2 = $exp(-T_PHASE / TAU1_P2);
    localparam real LEFT2_P1 = $exp(-T_PHASE / TAU2_P1);
    localparam real LEFT2_P2 = $exp(-T_PHASE / TAU2_P2);

    // flicker as a sum of lorentzians, three per decade from 0.5 hz to f_clk / 2
    localparam int POLES = 18;
    localparam real POLES_PER_DECADE = 3.0;
    localparam real F_LOWEST = 0.5;

    // gaussian draws of a cycle: one per flicker pole, then the other sources
    localparam int OTA1_P1 = POLES;
    localparam int OTA2_P1 = POLES + 1;
    localparam int SAMPLE_U = POLES + 2;
    localparam int ADDER = POLES + 3;
    localparam int OTA1_P2 = POLES + 4;
    localparam int SAMPLE_REF = POLES + 5;
    localparam int OTA2_P2 = POLES + 6;
    localparam int SAMPLE_X1 = POLES + 7;
    localparam int DRAWS = POLES + 8;

    localparam longint unsigned LCG_A = 64'd6364136223846793005;
    localparam longint unsigned LCG_C = 64'd1442695040888963407;
    localparam real TO_UNIT = 1.0 / 2.0 ** 32;

    real offset_mv [0:63];
    real flicker_state [0:POLES - 1];
    real flicker_decay [0:POLES - 1];
    real flicker_kick [0:POLES - 1];
    real flicker_sigma;
    longint unsigned random_state;
    real normal [0:DRAWS - 1];

    real q1, q2;
    real x1, x2, y;
    real u, vos1;
    int v;

    // A 64-bit lcg with a splitmix64 seed, so runs repeat on any simulator. Each uniform
    // takes the top 32 bits only: the low bits of an lcg repeat soon, and vvp converts a
    // vector to real one bit at a time.
    task draw();
        real radius, angle;
        for (int k = 0; k < DRAWS; k += 2) begin
            random_state = random_state * LCG_A + LCG_C;
            radius = $sqrt(-2.0 * $ln((real'(random_state[63:32]) + 0.5) * TO_UNIT));
            random_state = random_state * LCG_A + LCG_C;
            angle = 2.0 * PI * TO_UNIT * real'(random_state[63:32]);
            normal[k] = radius * $cos(angle);
            normal[k + 1] = radius * $sin(angle);
        end
    endtask

    // The poles are written out, since an indexed loop costs vvp several times its arithmetic.
    function real flicker();
        flicker_state[0] = flicker_decay[0] * flicker_state[0] + flicker_kick[0] * normal[0];
        flicker_state[1] = flicker_decay[1] * flicker_state[1] + flicker_kick[1] * normal[1];
        flicker_state[2] = flicker_decay[2] * flicker_state[2] + flicker_kick[2] * normal[2];
        flicker_state[3] = flicker_decay[3] * flicker_state[3] + flicker_kick[3] * normal[3];
        flicker_state[4] = flicker_decay[4] * flicker_state[4] + flicker_kick[4] * normal[4];
        flicker_state[5] = flicker_decay[5] * flicker_state[5] + flicker_kick[5] * normal[5];
        flicker_state[6] = flicker_decay[6] * flicker_state[6] + flicker_kick[6] * normal[6];
        flicker_state[7] = flicker_decay[7] * flicker_state[7] + flicker_kick[7] * normal[7];
        flicker_state[8] = flicker_decay[8] * flicker_state[8] + flicker_kick[8] * normal[8];
        flicker_state[9] = flicker_decay[9] * flicker_state[9] + flicker_kick[9] * normal[9];
        flicker_state[10] = flicker_decay[10] * flicker_state[10] + flicker_kick[10] * normal[10];
        flicker_state[11] = flicker_decay[11] * flicker_state[11] + flicker_kick[11] * normal[11];
        flicker_state[12] = flicker_decay[12] * flicker_state[12] + flicker_kick[12] * normal[12];
        flicker_state[13] = flicker_decay[13] * flicker_state[13] + flicker_kick[13] * normal[13];
        flicker_state[14] = flicker_decay[14] * flicker_state[14] + flicker_kick[14] * normal[14];
        flicker_state[15] = flicker_decay[15] * flicker_state[15] + flicker_kick[15] * normal[15];
        flicker_state[16] = flicker_decay[16] * flicker_state[16] + flicker_kick[16] * normal[16];
        flicker_state[17] = flicker_decay[17] * flicker_state[17] + flicker_kick[17] * normal[17];

        return flicker_state[0] + flicker_state[1] + flicker_state[2] + flicker_state[3]
            + flicker_state[4] + flicker_state[5] + flicker_state[6] + flicker_state[7]
            + flicker_state[8] + flicker_state[9] + flicker_state[10] + flicker_state[11]
            + flicker_state[12] + flicker_state[13] + flicker_state[14] + flicker_state[15]
            + flicker_state[16] + flicker_state[17];
    endfunction

    // one phase of an amplifier in feedback: slew, then linear settling
    function real settle(input real start, input real target, input real tau, input real left,
                         input real slew);
        real step, slewing;
        step = target - start;
        if ($abs(step) <= slew * tau)
            return target - step * left;
        slewing = $abs(step) / slew - tau;
        if (slewing >= T_PHASE)
            return start + (step > 0.0 ? 1.0 : -1.0) * slew * T_PHASE;
        return target - (step > 0.0 ? 1.0 : -1.0) * slew * tau * $exp(-(T_PHASE - slewing) / tau);
    endfunction

    // trim table
    initial begin
        string path;
        int channel, code, count, status;
        real value;
        bit seen [0:63];
        for (int k = 0; k < 64; k++)
            offset_mv[k] = OFFSET_MV + (k - 32) * TRIM_LSB_MV;
        if ($value$plusargs("trim_table=%s", path)) begin
            channel = $fopen(path, "r");
            if (channel == 0)
                $fatal(1, "okemod_model: no trim table %s", path);
            count = 0;
            while (!$feof(channel)) begin
                status = $fscanf(channel, "%d %f\n", code, value);
                if (status != 2 || code < 0 || code > 63)
                    $fatal(1, "okemod_model: %s line %0d is not 'code offset_mV'", path, count + 1);
                if (seen[code])
                    $fatal(1, "okemod_model: %s gives code %0d twice", path, code);
                seen[code] = 1'b1;
                offset_mv[code] = value;
                count++;
            end
            $fclose(channel);
            if (count != 64)
                $fatal(1, "okemod_model: %s holds %0d codes, not 64", path, count);
        end
    end

    // states and noise generators
    initial begin
        longint unsigned z;
        z = 64'(SEED) + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        random_state = z ^ (z >> 31);

        // kf1 is the density at 1 hz, each lorentzian carries kf1^2 ln(10) / poles_per_decade
        flicker_sigma = KF1 * $sqrt($ln(10.0) / POLES_PER_DECADE);
        if (NOISE != 0)
            draw();
        for (int k = 0; k < POLES; k++) begin
            flicker_decay[k] = $exp(-2.0 * PI * F_LOWEST * 10.0 ** (k / POLES_PER_DECADE) / F_CLK);
            flicker_kick[k] = $sqrt(1.0 - flicker_decay[k] ** 2) * flicker_sigma;
            flicker_state[k] = flicker_sigma * normal[k];
        end

        q1 = 0.0;
        q2 = 0.0;
        x1 = 0.0;
        x2 = 0.0;
        y = 0.0;
        v = 1;
        bs = 1'b0;
    end

    // end of p1, strobe, then p2
    always @(negedge clk) begin
        real en1_p1, en1_p2, en2_p1, en2_p2, drift, x1_held, x2_held;
        real x1_target, x2_target, g1, g2, start1, start2;

        if (NOISE != 0)
            draw();
        vos1 = offset_mv[trim] * 1.0e-3 * CS1 / (CS1 + CP1);
        drift = flicker();
        en1_p1 = vos1 + drift + SIGMA_OTA1_P1 * normal[OTA1_P1];
        en2_p1 = SIGMA_OTA2_P1 * normal[OTA2_P1];

        // p1: each summing node holds its charge, the outputs recover from the p2 step
        x1_held = ((CI1 + CG1) * en1_p1 - q1) / (CI1 + (CI1 + CG1) / A1);
        x2_held = ((CI2 + CG2) * en2_p1 - q2) / (CI2 + (CI2 + CG2) / A2);
        x1 = settle(x1, x1_held, TAU1_P1, LEFT1_P1, SR1);
        x2 = settle(x2, x2_held, TAU2_P1, LEFT2_P1, SR2);

        // bottom-plate sampling of u and x1 against vcm
        u = (cal ? 0.0 : vin) + SIGMA_CS1 * normal[SAMPLE_U];

        // passive sum on the floating top node, decision
        y = (CF0 * u + CF1 * x1 + CF2 * x2) / (CF0 + CF1 + CF2) + SIGMA_ADDER * normal[ADDER] + VOS_CMP;
        v = y >= 0.0 ? 1 : -1;
        bs <= v > 0;

        // p2, integrator 1: the top plate joins the summing node, the bottom plate goes to the reference
        en1_p2 = vos1 + drift + SIGMA_OTA1_P2 * normal[OTA1_P2];
        start1 = x1;
        q1 = q1 - CS1 * u + CS1 * (v * VREF + SIGMA_CS1 * normal[SAMPLE_REF]);
        x1_target = ((CI1 + CS1 + CP1 + CG1) * en1_p2 - q1) / (CI1 + (CI1 + CS1 + CP1 + CG1) / A1);
        x1 = settle(start1, x1_target, TAU1_P2, LEFT1_P2, SR1);
        g1 = (q1 + CI1 * x1) / (CI1 + CS1 + CP1 + CG1);
        q1 = (CI1 + CG1) * g1 - CI1 * x1;

        // p2, integrator 2: cs2 carries the held x1 to vcm, its two kT/C samples in one draw
        en2_p2 = SIGMA_OTA2_P2 * normal[OTA2_P2];
        start2 = x2;
        q2 = q2 - CS2 * start1 + CS2 * SIGMA_CS2_BOTH * normal[SAMPLE_X1];
        x2_target = ((CI2 + CS2 + CP2 + CG2) * en2_p2 - q2) / (CI2 + (CI2 + CS2 + CP2 + CG2) / A2);
        x2 = settle(start2, x2_target, TAU2_P2, LEFT2_P2, SR2);
        g2 = (q2 + CI2 * x2) / (CI2 + CS2 + CP2 + CG2);
        q2 = (CI2 + CG2) * g2 - CI2 * x2;
    end

endmodule
