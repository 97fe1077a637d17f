// Real-number model of the balancedmodulator loop
//
// At every rising clk edge the model decides v on the sign of x2 and then integrates one cycle of
// both stages, as the loop equations of the plan do, with coefficients taken from the drawn
// capacitors. OTA gain, incomplete settling, sampling nonlinearity, offset and white and 1/f noise
// come from the block runs of one corner and are set with configure() before the reset is released.
// A synchronous rst holds both states at zero, as the transistor reset shorts the integrators.
`timescale 1ns / 1ps

module bm_modulator (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic v
);
    localparam real CLOCK = 1.024e6;
    localparam int  OSR = 128;

    // drawn capacitors per side, F
    localparam real CS1 = 1.5e-12;
    localparam real CI1 = 7 * CS1;
    localparam real CR = 4.38e-15;
    localparam real CS2A = 212e-15;
    localparam real CS2B = 60e-15;
    localparam real CI2 = 400e-15;

    // The states are in loop units. One unit of x1 is 2 Cs1/Ci1 x 1 V = 0.286 V differential at the
    // OTA1 outputs, and one unit of x2 is 2 Cs2b/Ci2 x 1 V = 0.300 V at the OTA2 outputs, which is
    // 1.05 times the unit of x1 as the resonator bench takes it for g. u and v are in FS, where
    // 1 FS is 1 V across inp/inn and refp - refn is 1 V.
    localparam real X1_UNIT = 2.0 * CS1 / CI1;
    localparam real X2_UNIT = 2.0 * CS2B / CI2;

    // Stage 2 samples x1 on Cs2a, so its x1 coefficient is 0.505 where the plan has 0.5.
    localparam real X1_TO_X2 = CS2A / CI2 * X1_UNIT / X2_UNIT;

    // Finite OTA gain A, from the charge at the summing node in phase 2. The node sits at -x/A,
    // and with Cs the capacitors switched onto it and q their packet,
    //   (Ci + (Ci + Cs)/A) x[n+1] = Ci (1 + 1/A) x[n] + q
    // so the state leaks by p = Ci (1 + A) / (Ci (1 + A) + Cs) and every packet is scaled by
    // k = A Ci / (A Ci + Ci + Cs). Stage 1 switches Cs1 + Cr onto its node, stage 2 Cs2a + Cs2b.
    // The OTA input capacitance Cp is left out, since it adds only Cp/(A Ci) to the gain error.
    function automatic real leak(input real gain_db, input real ci, input real cs);
        real gain = 10.0 ** (gain_db / 20.0);
        return ci * (1.0 + gain) / (ci * (1.0 + gain) + cs);
    endfunction

    function automatic real packet_scale(input real gain_db, input real ci, input real cs);
        real gain = 10.0 ** (gain_db / 20.0);
        return gain * ci / (gain * ci + ci + cs);
    endfunction

    // 1/f noise is a sum of one-pole low-pass filtered white sources, three a decade, with corners
    // fc from 0.1 Hz up to 464 kHz. Source i has the flat density c/fc_i below its corner, so the sum
    // follows c/f between the corners, and c is set so that the sum of the sources' own spectra is
    // flicker_uv^2 per Hz at 1 Hz. Every source starts from its stationary spread, so a record
    // from the release holds no start-up of the noise.
    localparam int  FLICKER_SOURCES = 21;
    localparam real FLICKER_LOWEST = 0.1;
    localparam real PI = 3.141592653589793;

    real leak1, leak2, scale1, scale2;
    real transfer;
    real p2, p3, offset, resonator;
    real thermal_sigma;
    bit  flicker_on;
    real flicker_pole [FLICKER_SOURCES];
    real flicker_drive [FLICKER_SOURCES];
    real flicker [FLICKER_SOURCES];
    bit  configured = 1'b0;

    real x1, x2;

    // xorshift64* with Box-Muller, seeded through splitmix64
    logic [63:0] state = 64'd1;
    real         spare;
    bit          spare_ready = 1'b0;

    function automatic real uniform();
        logic [63:0] word;
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        word = state * 64'h2545f4914f6cdd1d;
        return (real'(word >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    function automatic void seed_generator(input int seed);
        logic [63:0] word;
        word = 64'(seed) + 64'h9e3779b97f4a7c15;
        word = (word ^ (word >> 30)) * 64'hbf58476d1ce4e5b9;
        word = (word ^ (word >> 27)) * 64'h94d049bb133111eb;
        word ^= word >> 31;
        state = word == 64'd0 ? 64'd1 : word;
        spare_ready = 1'b0;
    endfunction

    function automatic void fail(input string message);
        $display("bm_modulator: %s", message);
        $fatal(1);
    endfunction

    function automatic void configure(input real ota1_gain_db, input real ota2_gain_db,
                                      input real settling_error, input real injection_p2,
                                      input real injection_p3, input real offset_fs, input real g,
                                      input real thermal_uv, input real flicker_uv, input int seed);
        real corner, omega, shape, density;
        if (ota1_gain_db <= 0.0 || ota2_gain_db <= 0.0) fail("OTA gains must be above 0 dB");
        if (settling_error < 0.0 || settling_error >= 1.0) fail("settling_error must lie in [0, 1)");
        if (thermal_uv < 0.0 || flicker_uv < 0.0) fail("noise figures must not be negative");
        if (seed < 0) fail("the seed must not be negative");

        leak1 = leak(ota1_gain_db, CI1, CS1 + CR);
        scale1 = packet_scale(ota1_gain_db, CI1, CS1 + CR);
        leak2 = leak(ota2_gain_db, CI2, CS2A + CS2B);
        scale2 = packet_scale(ota2_gain_db, CI2, CS2A + CS2B);
        transfer = 1.0 - settling_error;
        p2 = injection_p2;
        p3 = injection_p3;
        offset = offset_fs;
        resonator = g;
        seed_generator(seed);

        // noise in FS, from uV
        thermal_sigma = thermal_uv * 1e-6 * $sqrt(OSR);
        flicker_on = flicker_uv > 0.0;
        shape = 0.0;
        omega = 2.0 * PI * 1.0 / CLOCK;
        for (int i = 0; i < FLICKER_SOURCES; i++) begin
            corner = FLICKER_LOWEST * 10.0 ** (i / 3.0);
            flicker_pole[i] = $exp(-2.0 * PI * corner / CLOCK);
            shape += (1.0 - flicker_pole[i]) ** 2
                     / (corner * (1.0 - 2.0 * flicker_pole[i] * $cos(omega) + flicker_pole[i] ** 2));
        end
        density = (flicker_uv * 1e-6) ** 2 / shape;
        for (int i = 0; i < FLICKER_SOURCES; i++) begin
            corner = FLICKER_LOWEST * 10.0 ** (i / 3.0);
            flicker_drive[i] = (1.0 - flicker_pole[i]) * $sqrt(density * CLOCK / (2.0 * corner));
            flicker[i] = flicker_on ? flicker_drive[i] / $sqrt(1.0 - flicker_pole[i] ** 2) * gaussian() : 0.0;
        end
        configured = 1'b1;
    endfunction

    function automatic real input_noise();
        real total = 0.0;
        if (thermal_sigma > 0.0) total += thermal_sigma * gaussian();
        if (flicker_on)
            for (int i = 0; i < FLICKER_SOURCES; i++) begin
                flicker[i] = flicker_pole[i] * flicker[i] + flicker_drive[i] * gaussian();
                total += flicker[i];
            end
        return total;
    endfunction

    // one cycle: decide at the rising edge, sample u in phase 1, integrate in phase 2
    real feedback, charge, packet1, packet2;

    always @(posedge clk) begin
        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
            v <= 1'b1;
        end else begin
            if (!configured) fail("the reset was released before configure()");
            feedback = x2 >= 0.0 ? 1.0 : -1.0;
            v <= x2 >= 0.0;
            charge = u + p2 * u * u + p3 * u * u * u + offset + input_noise();
            packet1 = 0.5 * (charge - feedback) - resonator * x2;
            packet2 = X1_TO_X2 * x1 - 0.5 * feedback;
            x1 = leak1 * x1 + scale1 * transfer * packet1;
            x2 = leak2 * x2 + scale2 * packet2;
        end
    end
endmodule
