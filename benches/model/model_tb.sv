`timescale 1ns / 1ps

// tulvga model figures: gain at codes 0, 7 and 15, bandwidth and DAC steps
module model_tb;

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = 0.1;
    localparam real AMPLITUDE_V = 1e-3;

    real supply;
    real tone_hz;
    real inp;
    real inn;
    real outp;
    real outn;
    real drive;
    logic [3:0] gain_code;
    logic [5:0] dac_code;
    logic clk;
    logic dec;

    tulvga_model #(.STEP_NS(STEP_NS)) dut (
        .inp, .inn, .outp, .outn,
        .vcm(0.7), .ib_fixed(10e-6), .ib_vga(10e-6), .ib_dac(10e-6),
        .g0(gain_code[0]), .g1(gain_code[1]), .g2(gain_code[2]), .g3(gain_code[3]),
        .clk, .en(1'b0), .dec,
        .d0(dac_code[0]), .d1(dac_code[1]), .d2(dac_code[2]),
        .d3(dac_code[3]), .d4(dac_code[4]), .d5(dac_code[5]), .half(1'b0),
        .vdd(supply), .vss(0.0)
    );

    assign inp = 0.7 + drive / 2.0;
    assign inn = 0.7 - drive / 2.0;

    // Output amplitude at frequency_hz over whole periods, by correlation,
    // with the tone running from the call on and 'settle' periods skipped.
    task automatic tone_gain(input real frequency_hz, input int settle, input int periods,
                             output real gain);
        real omega;
        real sine_sum;
        real cosine_sum;
        real time_ns;
        real vdiff;
        int steps;

        omega = 2.0 * PI * frequency_hz * 1e-9;
        steps = $rtoi(1e9 / frequency_hz / STEP_NS + 0.5);
        sine_sum = 0.0;
        cosine_sum = 0.0;
        for (int step = 0; step < (settle + periods) * steps; step++) begin
            time_ns = step * STEP_NS;
            drive = AMPLITUDE_V * $sin(omega * time_ns);
            #(STEP_NS);
            if (step >= settle * steps) begin
                vdiff = outp - outn;
                sine_sum += vdiff * $sin(omega * (time_ns + STEP_NS));
                cosine_sum += vdiff * $cos(omega * (time_ns + STEP_NS));
            end
        end
        drive = 0.0;
        gain = 2.0 * $sqrt(sine_sum ** 2 + cosine_sum ** 2) / (periods * steps) / AMPLITUDE_V;
    endtask

    real gain_code0;
    real gain_code7;
    real gain_code15;
    real gain_fast;
    real fast_hz;
    real level [64];
    real lsb;
    real step_size;
    real worst_dnl;
    real dac_settle_ns;

    always #25 clk = ~clk;

    initial begin
        if (!$value$plusargs("vdd=%f", supply)) supply = 1.2;
        if (!$value$plusargs("tone_hz=%f", tone_hz)) tone_hz = 1e6;
        clk = 1'b1;
        drive = 0.0;
        dac_code = 6'd32;
        gain_code = 4'd15;
        #200;

        // gain per code
        gain_code = 4'd0;
        tone_gain(tone_hz, 1, 2, gain_code0);
        gain_code = 4'd7;
        tone_gain(tone_hz, 1, 2, gain_code7);
        gain_code = 4'd15;
        tone_gain(tone_hz, 1, 2, gain_code15);

        // bandwidth from the gain at 50 MHz, one pole
        fast_hz = 50e6;
        tone_gain(fast_hz, 20, 20, gain_fast);

        // DAC sweep at code 15, input at its common mode, 12 time constants a code
        dac_settle_ns = 12.0 / (2.0 * PI * dut.pole_mhz[15] * 1e-3);
        for (int code = 0; code < 64; code++) begin
            dac_code = code;
            #(dac_settle_ns);
            level[code] = outp - outn;
        end
        lsb = (level[0] - level[63]) / 63.0 / gain_code15;
        worst_dnl = 0.0;
        for (int code = 0; code < 63; code++) begin
            step_size = (level[code] - level[code + 1]) / gain_code15;
            if ($abs(step_size / lsb - 1.0) > worst_dnl) worst_dnl = $abs(step_size / lsb - 1.0);
        end

        $display("gain_code0_db = %.4f", 20.0 * $log10(gain_code0));
        $display("gain_code7_db = %.4f", 20.0 * $log10(gain_code7));
        $display("gain_code15_db = %.4f", 20.0 * $log10(gain_code15));
        $display("bw_mhz = %.3f", fast_hz / 1e6 / $sqrt((gain_code15 / gain_fast) ** 2 - 1.0));
        $display("dac_step_uv = %.3f", 1e6 * lsb);
        $display("dac_mid_step_uv = %.3f", 1e6 * (level[31] - level[32]) / gain_code15);
        $display("dac_dnl_lsb = %.4f", worst_dnl);
        $finish;
    end

endmodule
