`timescale 1ns / 1ps

// Self-checking testbench of offset_search on the real-number model of the chain

module offset_search_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real SEARCH_LIMIT_NS = 2000.0;
    localparam real WORST_PHASE_NS = 0.01;
    localparam real CASE_TIMEOUT_NS = 4000.0;
    localparam real VCM_V = 0.7;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    // chip wiring
    real inp;
    real inn;
    real vcm;
    real ib_fixed;
    real ib_vga;
    real ib_dac;
    real vdd;
    real vss;
    wire real outp;
    wire real outn;

    logic       clk;
    logic       rst_n;
    logic [3:0] gain_in;
    wire        dec;
    wire  [5:0] code;
    wire        half;
    wire        busy;
    wire        done;
    wire  [3:0] gain;

    offset_search dut (
        .clk,
        .rst_n,
        .dec,
        .gain_in,
        .code,
        .half,
        .busy,
        .done,
        .gain
    );

    tulvga_model model (
        .inp,
        .inn,
        .outp,
        .outn,
        .vcm,
        .ib_fixed,
        .ib_vga,
        .ib_dac,
        .g0(gain[0]),
        .g1(gain[1]),
        .g2(gain[2]),
        .g3(gain[3]),
        .clk,
        .en(busy),
        .dec,
        .d0(code[0]),
        .d1(code[1]),
        .d2(code[2]),
        .d3(code[3]),
        .d4(code[4]),
        .d5(code[5]),
        .half,
        .vdd,
        .vss
    );

    // 20 MHz clock, rising edges at 25 ns + k * 50 ns
    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // bookkeeping
    int     failures = 0;
    int     cases = 0;
    string  case_name;
    integer seed = 17;

    task automatic check(input bit passed, input string what);
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    // chain figures from the model's own variables
    // Everything is input-referred at gain code 15, where the search runs.
    // the logic's settle wait after release
    function automatic real wait_ns();
        return dut.SETTLE_PERIODS * PERIOD_NS;
    endfunction

    function automatic real chain_gain(input int gain_code);
        return 10.0 ** (model.gain_db[gain_code] / 20.0);
    endfunction

    function automatic real dac_current_a(input logic [5:0] dac_code, input logic half_on);
        real sum_ua;
        sum_ua = model.dac_zero_ua + (half_on ? model.dac_half_ua : 0.0);
        for (int index = 0; index < 6; index++)
            if (dac_code[index]) sum_ua += model.dac_bit_ua[index];
        return sum_ua * 1e-6;
    endfunction

    function automatic real referred_v(input real current_a);
        return model.load_ohm * model.dac_scale[15] * current_a / chain_gain(15);
    endfunction

    function automatic real lsb_v();
        return referred_v(model.dac_bit_ua[0] * 1e-6);
    endfunction

    function automatic real half_step_v();
        return referred_v(model.dac_half_ua * 1e-6);
    endfunction

    // input offset that a code with the half cell nulls
    function automatic real null_offset_v(input logic [5:0] dac_code);
        return referred_v(dac_current_a(dac_code, 1'b1)) - model.output_offset_v / chain_gain(15);
    endfunction

    function automatic real residual_v(input real offset_v, input logic [5:0] dac_code, input logic half_on);
        return offset_v + model.output_offset_v / chain_gain(15) - referred_v(dac_current_a(dac_code, half_on));
    endfunction

    // The half cell can differ from half a bit in a parameter file, so the
    // bound is the larger of its two sides.
    function automatic real residual_bound_v(input real noise_sigmas);
        real bound;
        bound = (half_step_v() > lsb_v() - half_step_v()) ? half_step_v() : lsb_v() - half_step_v();
        bound += (model.comparator_offset_v < 0.0 ? -model.comparator_offset_v : model.comparator_offset_v) / chain_gain(15);
        return bound + noise_sigmas * model.decision_noise_v / chain_gain(15);
    endfunction

    // input offset at which a trial code sits on the comparator's threshold
    function automatic real trip_offset_v(input logic [5:0] dac_code);
        return referred_v(dac_current_a(dac_code, 1'b0)) - (model.output_offset_v + model.comparator_offset_v) / chain_gain(15);
    endfunction

    // reference search for a late comparator
    // A decision that lands after the rising edge is read one period later,
    // so the bit under trial is judged on the code of an earlier trial.
    function automatic logic [5:0] reference_code(input real offset_v, input int lag);
        logic [5:0] kept;
        logic [5:0] probe [6];
        real        sensed;

        kept = '0;
        for (int step = 0; step < 6; step++) begin
            probe[step] = kept | (6'b100000 >> step);
            sensed = chain_gain(15) * residual_v(offset_v, probe[(step >= lag) ? step - lag : 0], 1'b0)
                   + model.comparator_offset_v;
            if (sensed > 0.0) kept = probe[step];
        end
        return kept;
    endfunction

    // protocol monitor
    bit         watching = 0;
    real        release_time;
    real        busy_time;
    real        trial_time;
    real        done_time;
    bit         busy_seen;
    bit         done_seen;
    bit         both_seen;
    bit         busy_dropped;
    bit         gain_not_forced;
    bit         gain_not_passed;
    bit         half_early;
    bit         not_held;
    logic [5:0] final_code;
    logic       final_half;

    task automatic clear_monitor();
        busy_time = -1.0;
        trial_time = -1.0;
        done_time = -1.0;
        busy_seen = 0;
        done_seen = 0;
        both_seen = 0;
        busy_dropped = 0;
        gain_not_forced = 0;
        gain_not_passed = 0;
        half_early = 0;
        not_held = 0;
    endtask

    always @(posedge busy) if (watching && busy_time < 0.0) busy_time = $realtime;
    always @(code)         if (watching && trial_time < 0.0) trial_time = $realtime;
    always @(posedge done) if (watching && done_time < 0.0) done_time = $realtime;

    always @(negedge clk) begin
        if (watching) begin
            if (busy === 1'b1 && done === 1'b1) both_seen = 1;
            if (done !== 1'b1 && gain !== 4'hF) gain_not_forced = 1;
            if (done === 1'b1 && gain !== gain_in) gain_not_passed = 1;
            if (busy === 1'b1) busy_seen = 1;
            if (busy_seen && busy !== 1'b1 && done !== 1'b1) busy_dropped = 1;
            if (done !== 1'b1 && half !== 1'b0) half_early = 1;
            if (done_seen) begin
                if (done !== 1'b1 || busy !== 1'b0 || code !== final_code || half !== final_half)
                    not_held = 1;
            end else if (done === 1'b1) begin
                done_seen = 1;
                final_code = code;
                final_half = half;
            end
        end
    end

    // reset and release
    task automatic check_reset_state(input string when);
        check(code === MID_SCALE && half === 1'b0 && busy === 1'b0 && done === 1'b0 && gain === 4'hF,
              $sformatf("outputs %b %b %b %b %h %s, not at their reset values", code, half, busy, done, gain, when));
    endtask

    task automatic assert_reset();
        watching = 0;
        rst_n = 1'b0;
        #0.1;
        check_reset_state("0.1 ns after rst_n fell");
    endtask

    task automatic hold_reset(input int periods);
        assert_reset();
        #(periods * PERIOD_NS);
        check_reset_state($sformatf("after %0d periods in reset", periods));
    endtask

    // release at a phase after a rising edge; WORST_PHASE_NS gives the longest search
    task automatic release_reset(input real after_edge_ns);
        @(posedge clk);
        #(after_edge_ns);
        clear_monitor();
        release_time = $realtime;
        watching = 1;
        rst_n = 1'b1;
    endtask

    task automatic await_done();
        while (done !== 1'b1 && $realtime - release_time < CASE_TIMEOUT_NS) @(negedge clk);
        @(negedge clk);
    endtask

    // judged at the end of each search
    task automatic check_protocol();
        real search_ns;

        check(done_time >= 0.0, $sformatf("done did not rise within %.0f ns of release", CASE_TIMEOUT_NS));
        if (done_time < 0.0) return;

        search_ns = done_time - release_time;
        check(search_ns <= SEARCH_LIMIT_NS, $sformatf("search took %.1f ns after release, limit %.0f ns", search_ns, SEARCH_LIMIT_NS));
        // Icarus 13 reports a concatenation of nets as unknown, so each port is tested alone.
        check(!($isunknown(code) || $isunknown(half) || $isunknown(busy) || $isunknown(done) || $isunknown(gain)),
              $sformatf("an output is unknown at done: code %b half %b busy %b done %b gain %b", code, half, busy, done, gain));
        check(busy_time >= 0.0 && busy_time < trial_time, "busy was not high before the first trial");
        check(done_time - trial_time > 4.5 * PERIOD_NS,
              $sformatf("done rose %.1f ns after the first trial, too soon for six decisions", done_time - trial_time));
        check(trial_time - release_time >= dut.SETTLE_PERIODS * PERIOD_NS,
              $sformatf("first trial %.1f ns after release, before the settle wait of %0d periods", trial_time - release_time, dut.SETTLE_PERIODS));
        check(!busy_dropped, "busy fell before done");
        check(!both_seen, "busy and done high together");
        check(!gain_not_forced, "gain not 15 while done was low");
        check(!half_early, "half cell steered before done");
    endtask

    task automatic check_trim(input real offset_v, input real noise_sigmas);
        real residual;
        real bound;
        real low;
        real high;

        residual = residual_v(offset_v, code, half);
        bound = residual_bound_v(noise_sigmas);
        low = null_offset_v(6'd0);
        high = null_offset_v(6'd63);

        if (offset_v >= low - bound && offset_v <= high + bound)
            check((residual < 0.0 ? -residual : residual) <= bound,
                  $sformatf("residual %.4f mV at code %0d, bound %.4f mV, offset %.4f mV", residual * 1e3, code, bound * 1e3, offset_v * 1e3));
        if (offset_v >= high - model.comparator_offset_v / chain_gain(15))
            check(code === 6'd63, $sformatf("code %0d past the top of the range, offset %.3f mV", code, offset_v * 1e3));
        if (offset_v <= low - model.comparator_offset_v / chain_gain(15))
            check(code === 6'd0, $sformatf("code %0d past the bottom of the range, offset %.3f mV", code, offset_v * 1e3));
    endtask

    // after done: everything holds, the user's gain is passed on, and at
    // gain code 15 the output agrees with the residual worked out above
    task automatic check_after_done(input real offset_v);
        real settle_ns;
        real measured;
        real expected;

        settle_ns = 20.0 * (model.gain_settle_ns + 1.0e3 / (2.0 * 3.14159265358979 * model.pole_mhz[15]));
        #(settle_ns);
        @(negedge clk);
        check(gain === gain_in, $sformatf("gain %0d after done, gain_in %0d", gain, gain_in));
        check(!gain_not_passed, "gain differed from gain_in after done");
        check(!not_held, "code, half, busy or done moved after done");
        if (gain_in == 4'hF) begin
            measured = (outp - outn) / chain_gain(15);
            expected = residual_v(offset_v, code, half);
            check((measured - expected < 0.0 ? expected - measured : measured - expected) <= 0.01 * lsb_v(),
                  $sformatf("output %.4f mV input-referred against %.4f mV worked out", measured * 1e3, expected * 1e3));
        end
    endtask

    // one whole trim
    task automatic begin_case(input string name);
        cases++;
        case_name = $sformatf("case %0d (%s)", cases, name);
    endtask

    task automatic trim_case(input string name, input real offset_v, input logic [3:0] gain_code,
                             input real after_edge_ns, input real noise_sigmas);
        begin_case(name);
        model.input_offset_v = offset_v;
        gain_in = gain_code;
        hold_reset(3);
        release_reset(after_edge_ns);
        await_done();
        check_protocol();
        check_trim(offset_v, noise_sigmas);
        check_after_done(offset_v);
    endtask

    // reset in the middle of a search, then a clean search on another offset
    task automatic restart_case(input string name, input real first_v, input real second_v,
                                input real reset_at_ns, input real reset_width_ns);
        begin_case(name);
        model.input_offset_v = first_v;
        gain_in = 4'd5;
        hold_reset(3);
        release_reset(WORST_PHASE_NS);
        #(reset_at_ns);
        check(done !== 1'b1, "search ended before the reset meant for its middle");
        check(!both_seen && !gain_not_forced && !busy_dropped, "protocol broken before the mid-search reset");
        assert_reset();
        model.input_offset_v = second_v;
        #(reset_width_ns - 0.1);
        check_reset_state("at the end of the mid-search reset");
        clear_monitor();
        release_time = $realtime;
        watching = 1;
        rst_n = 1'b1;
        await_done();
        check_protocol();
        check_trim(second_v, 0.0);
        check_after_done(second_v);
    endtask

    // gain_in moved during the search and after done
    task automatic gain_change_case(input string name, input real offset_v);
        begin_case(name);
        model.input_offset_v = offset_v;
        gain_in = 4'd2;
        hold_reset(3);
        release_reset(WORST_PHASE_NS);
        #(175.0 + 0.5 * wait_ns() + uniform(0.0, PERIOD_NS));
        gain_in = 4'd9;
        #1.0;
        check(gain === 4'hF, $sformatf("gain %0d after gain_in changed during the search", gain));
        await_done();
        check_protocol();
        check_trim(offset_v, 0.0);
        for (int step = 0; step < 5; step++) begin
            #(uniform(20.0, 200.0));
            gain_in = $dist_uniform(seed, 0, 15);
            #1.0;
            check(gain === gain_in, $sformatf("gain %0d 1 ns after gain_in went to %0d", gain, gain_in));
            check(code === final_code && half === final_half && done === 1'b1 && busy === 1'b0,
                  $sformatf("state moved when gain_in went to %0d", gain_in));
        end
        gain_in = 4'hF;
        check_after_done(offset_v);
    endtask

    // comparator settings
    real default_delay_ns;
    real default_comparator_offset_v;
    real default_noise_v;

    task automatic restore_comparator();
        model.comparator_delay_ns = default_delay_ns;
        model.comparator_offset_v = default_comparator_offset_v;
        model.decision_noise_v = default_noise_v;
    endtask

    // A comparator later than half a period misses the edge that reads it.
    // The trim is then wrong, and we check that the logic lands on the code
    // that the stale decisions give.
    task automatic late_case(input string name, input real offset_v, input real delay_ns);
        int lag;
        logic [5:0] expected;

        model.comparator_delay_ns = delay_ns;
        lag = (delay_ns > PERIOD_NS / 2.0) ? 1 : 0;
        expected = reference_code(offset_v, lag);
        begin_case(name);
        model.input_offset_v = offset_v;
        gain_in = 4'd11;
        hold_reset(3);
        release_reset(WORST_PHASE_NS);
        await_done();
        check_protocol();
        if (lag == 0) begin
            check_trim(offset_v, 0.0);
        end else begin
            check(code === expected, $sformatf("code %0d with a %.1f ns comparator, %0d from the stale decisions", code, delay_ns, expected));
            $display("note %s: residual %.3f mV with the comparator %.1f ns late", case_name, residual_v(offset_v, code, half) * 1e3, delay_ns);
        end
        check_after_done(offset_v);
        restore_comparator();
    endtask

    // global watchdog
    initial begin
        #5.0e6;
        $display("offset_search_tb: watchdog expired at %0t", $realtime);
        $fatal(1);
    end

    real low;
    real high;
    real lsb;
    real value;
    logic [5:0] expected;
    int moved = 0;

    initial begin
        inp = VCM_V;
        inn = VCM_V;
        vcm = VCM_V;
        ib_fixed = 10e-6;
        ib_vga = 10e-6;
        ib_dac = 10e-6;
        vdd = 1.2;
        vss = 0.0;
        rst_n = 1'b1;
        gain_in = 4'd0;

        // the model sets its figures at time zero
        #1;
        default_delay_ns = model.comparator_delay_ns;
        default_comparator_offset_v = model.comparator_offset_v;
        default_noise_v = model.decision_noise_v;
        lsb = lsb_v();
        low = null_offset_v(6'd0);
        high = null_offset_v(6'd63);
        $display("offset_search_tb: LSB %.4f mV, nulled range %.3f to %.3f mV, input-referred at gain code 15",
                 lsb * 1e3, low * 1e3, high * 1e3);

        // across the range at every gain code
        for (int gain_code = 0; gain_code < 16; gain_code++)
            for (int draw = 0; draw < 3; draw++)
                trim_case($sformatf("gain_in %0d", gain_code), uniform(low, high), gain_code, WORST_PHASE_NS, 0.0);

        // release phases
        trim_case("release mid-period", uniform(low, high), 4'd7, 20.0, 0.0);
        trim_case("release before an edge", uniform(low, high), 4'd12, PERIOD_NS - 0.5, 0.0);

        // ends of the range
        trim_case("bottom null", low, 4'd0, WORST_PHASE_NS, 0.0);
        trim_case("top null", high, 4'd15, WORST_PHASE_NS, 0.0);
        trim_case("under the bottom by 0.45 LSB", low - 0.45 * lsb, 4'd3, WORST_PHASE_NS, 0.0);
        trim_case("over the top by 0.45 LSB", high + 0.45 * lsb, 4'd15, WORST_PHASE_NS, 0.0);

        // past both ends
        trim_case("over the top by 1 LSB", high + lsb, 4'd8, WORST_PHASE_NS, 0.0);
        trim_case("over the top by 2 mV", high + 2e-3, 4'd15, WORST_PHASE_NS, 0.0);
        trim_case("twice the top", 2.0 * high, 4'd1, WORST_PHASE_NS, 0.0);
        trim_case("50 mV", 50e-3, 4'd15, WORST_PHASE_NS, 0.0);
        trim_case("under the bottom by 1 LSB", low - lsb, 4'd4, WORST_PHASE_NS, 0.0);
        trim_case("under the bottom by 2 mV", low - 2e-3, 4'd15, WORST_PHASE_NS, 0.0);
        trim_case("twice the bottom", 2.0 * low, 4'd10, WORST_PHASE_NS, 0.0);
        trim_case("-50 mV", -50e-3, 4'd15, WORST_PHASE_NS, 0.0);

        // reset in the middle of a search
        restart_case("reset in the settle wait", uniform(low, high), uniform(low, high), 175.0 + 0.5 * wait_ns(), 3.0 * PERIOD_NS);
        restart_case("reset after three decisions", 0.8 * high, 0.8 * low, wait_ns() + 320.0, 3.0 * PERIOD_NS);
        restart_case("reset before the last decision", uniform(low, high), uniform(low, high), wait_ns() + 435.0, 2.0 * PERIOD_NS);
        restart_case("10 ns reset pulse in a low phase", uniform(low, high), uniform(low, high), wait_ns() + 330.0, 10.0);

        // gain_in changes
        gain_change_case("gain_in moved during and after the search", uniform(low, high));

        // comparator offset
        model.comparator_offset_v = 0.4 * lsb * chain_gain(15);
        trim_case("comparator offset +0.4 LSB", uniform(low, high), 4'd15, WORST_PHASE_NS, 0.0);
        model.comparator_offset_v = -1.7 * lsb * chain_gain(15);
        trim_case("comparator offset -1.7 LSB", uniform(low, high), 4'd15, WORST_PHASE_NS, 0.0);
        model.comparator_offset_v = 3.2 * lsb * chain_gain(15);
        trim_case("comparator offset +3.2 LSB", uniform(low, high), 4'd6, WORST_PHASE_NS, 0.0);
        restore_comparator();

        // late comparator
        late_case("comparator 20 ns late", uniform(low, high), 20.0);
        late_case("comparator 24 ns late", uniform(low, high), 24.0);
        late_case("comparator 24.9 ns late", uniform(low, high), 24.9);
        late_case("comparator 26 ns late", uniform(low, high), 26.0);
        late_case("comparator 40 ns late", uniform(low, high), 40.0);

        // near zero with decision noise
        // Half the offsets put the comparator's input at zero for trial code
        // 32 or 31, so the noise decides that trial. The bound takes four
        // sigmas of noise.
        model.decision_noise_v = 0.25 * lsb * chain_gain(15);
        for (int draw = 0; draw < 8; draw++) begin
            model.noise_seed = 7 + draw;
            case (draw)
                0, 1:    value = trip_offset_v(6'd32);
                2, 3:    value = trip_offset_v(6'd31);
                default: value = uniform(-lsb, lsb);
            endcase
            expected = reference_code(value, 0);
            trim_case("offset inside one LSB, noisy comparator", value, 4'd15, WORST_PHASE_NS, 4.0);
            if (code !== expected) moved++;
        end
        $display("offset_search_tb: noise moved %0d of 8 trims off the noiseless code", moved);
        restore_comparator();

        assert_reset();
        $display("offset_search_tb: %0d cases", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
