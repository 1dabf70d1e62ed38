`timescale 1ns / 1ps

// Real-number model of the tulvga chain for chip-level simulation. The two
// gain stages are one gain and one pole per gain code, the offset DAC is an
// output current through the VGA's load, and the comparator is a sign test
// at the falling clock edge held in an SR latch. Every number comes from a
// parameter file that the model bench writes from block simulations at one
// corner (+tulvga_params=FILE); without one the typical figures below stand.

module tulvga_model #(
    parameter real STEP_NS = 0.1
) (
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  vcm,
    input  real  ib_fixed,
    input  real  ib_vga,
    input  real  ib_dac,
    input  logic g0,
    input  logic g1,
    input  logic g2,
    input  logic g3,
    input  logic clk,
    input  logic en,
    output logic dec,
    input  logic d0,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    input  logic d4,
    input  logic d5,
    input  logic half,
    input  real  vdd,
    input  real  vss
);

    localparam real PI = 3.14159265358979;

    // chain, per gain code
    real gain_db [16];
    real pole_mhz [16];
    real gain_settle_ns;

    // output common mode, below vdd
    real out_cm_drop_v;

    // offsets before trim
    real input_offset_v;
    real output_offset_v;

    // offset DAC: differential sink current (outp less outn) per bit at
    // gain code 15, its scale at each gain code, and the VGA load it sees
    real dac_zero_ua;
    real dac_bit_ua [6];
    real dac_half_ua;
    real dac_scale [16];
    real load_ohm;

    // comparator
    real comparator_offset_v;
    real comparator_delay_ns;
    real decision_noise_v;
    integer noise_seed;

    // defaults: the model bench at tt, stage 1 extracted, the rest schematic
    initial begin
        gain_db = '{19.90, 23.03, 25.27, 27.02, 28.41, 29.61, 30.64, 31.55, 32.33, 33.05, 33.70, 34.30, 34.83, 35.34, 35.80, 36.24};
        pole_mhz = '{110.9, 83.0, 76.1, 73.2, 72.0, 71.3, 70.9, 70.8, 71.2, 71.2, 71.3, 71.4, 71.5, 71.7, 71.8, 72.1};
        gain_settle_ns = 3.89;
        out_cm_drop_v = 0.518;
        input_offset_v = 0.0;
        output_offset_v = 0.0;
        dac_zero_ua = -174.24;
        dac_bit_ua = '{5.50, 10.90, 21.83, 43.75, 87.69, 175.39};
        dac_half_ua = 3.42;
        dac_scale = '{0.170, 0.226, 0.282, 0.337, 0.393, 0.449, 0.504, 0.560, 0.615, 0.670, 0.725, 0.780, 0.835, 0.890, 0.945, 1.000};
        load_ohm = 5619;
        comparator_offset_v = 0.0;
        comparator_delay_ns = 4.17;
        decision_noise_v = 0.0;
        noise_seed = 1;
        load_parameters();
    end

    task automatic load_parameters;
        string path;
        string key;
        real value;
        integer fd;
        integer count;
        bit known;

        if (!$value$plusargs("tulvga_params=%s", path)) return;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tulvga_model: cannot open %s", path);

        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", key, value);
            if (count != 2) $fatal(1, "tulvga_model: unreadable line in %s", path);
            known = 1;
            if (key == "gain_settle_ns") gain_settle_ns = value;
            else if (key == "out_cm_drop_v") out_cm_drop_v = value;
            else if (key == "input_offset_v") input_offset_v = value;
            else if (key == "output_offset_v") output_offset_v = value;
            else if (key == "dac_zero_ua") dac_zero_ua = value;
            else if (key == "dac_half_ua") dac_half_ua = value;
            else if (key == "load_ohm") load_ohm = value;
            else if (key == "comparator_offset_v") comparator_offset_v = value;
            else if (key == "comparator_delay_ns") comparator_delay_ns = value;
            else if (key == "decision_noise_v") decision_noise_v = value;
            else known = 0;
            for (int index = 0; index < 16; index++) begin
                if (key == $sformatf("gain_db_%0d", index)) begin gain_db[index] = value; known = 1; end
                if (key == $sformatf("pole_mhz_%0d", index)) begin pole_mhz[index] = value; known = 1; end
                if (key == $sformatf("dac_scale_%0d", index)) begin dac_scale[index] = value; known = 1; end
                if (index < 6 && key == $sformatf("dac_bit_ua_%0d", index)) begin
                    dac_bit_ua[index] = value;
                    known = 1;
                end
            end
            if (!known) $fatal(1, "tulvga_model: unknown parameter %s in %s", key, path);
        end
        $fclose(fd);
    endtask

    // pins
    logic [3:0] gain_code;
    logic [5:0] dac_code;
    logic       powered;

    assign gain_code = {g3, g2, g1, g0};
    assign dac_code = {d5, d4, d3, d2, d1, d0};
    assign powered = (vdd - vss > 0.9) && ib_fixed > 5e-6 && ib_vga > 5e-6 && ib_dac > 5e-6;

    // DAC current, outp less outn, at gain code 15
    function automatic real dac_current_a(input logic [5:0] code, input logic half_on);
        real sum_ua;
        sum_ua = dac_zero_ua + (half_on ? dac_half_ua : 0.0);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index]) sum_ua += dac_bit_ua[bit_index];
        return sum_ua * 1e-6;
    endfunction

    // signal path
    // The gain and the DAC's scale move to a new code with the settling time
    // constant measured on the VGA; the signal then passes one pole.
    real gain_now;
    real scale_now;
    real vdiff;
    real target;
    real pole_alpha;
    real settle_alpha;

    initial begin
        gain_now = 0.0;
        scale_now = 1.0;
        vdiff = 0.0;
    end

    always #(STEP_NS) begin
        if (powered && !$isunknown(gain_code)) begin
            settle_alpha = 1.0 - $exp(-STEP_NS / gain_settle_ns);
            gain_now += (10.0 ** (gain_db[gain_code] / 20.0) - gain_now) * settle_alpha;
            scale_now += (dac_scale[gain_code] - scale_now) * settle_alpha;

            target = gain_now * (inp - inn + input_offset_v) + output_offset_v;
            if (!$isunknown(dac_code) && !$isunknown(half))
                target -= load_ohm * scale_now * dac_current_a(dac_code, half);

            pole_alpha = 1.0 - $exp(-2.0 * PI * pole_mhz[gain_code] * 1e-3 * STEP_NS);
            vdiff += (target - vdiff) * pole_alpha;
        end else begin
            vdiff = 0.0;
        end
    end

    assign outp = powered ? vdd - out_cm_drop_v + vdiff / 2.0 : vss;
    assign outn = powered ? vdd - out_cm_drop_v - vdiff / 2.0 : vss;

    // comparator
    // It evaluates while clk is low and en is high, and the SR latch holds
    // the decision until the next evaluation. dec = 1 means outp > outn.
    real sensed;

    initial dec = 1'b0;

    always @(negedge clk) begin
        if (en === 1'b1 && powered) begin
            sensed = outp - outn + comparator_offset_v;
            if (decision_noise_v > 0.0)
                sensed += decision_noise_v * $dist_normal(noise_seed, 0, 1000) / 1000.0;
            dec <= #(comparator_delay_ns) (sensed > 0.0);
        end
    end

endmodule
