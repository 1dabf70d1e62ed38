`timescale 1ns / 1ps

// Reset test of offset_search from power-up, with every flop unknown

module offset_search_reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real RUN_NS = 2400.0;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [3:0] gain_in;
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

    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // comparator stand-in, a seeded decision each low phase
    integer seed = 11;

    initial dec = 1'b0;
    always @(negedge clk) dec <= #2 $random(seed) & 1;

    // sampling
    // Every port is sampled each nanosecond, and each port found unknown at
    // any sample counts once.
    bit          checking = 0;
    bit    [4:0] seen_unknown = '0;
    string       phase = "in reset";

    task automatic note_unknown(input int port, input bit unknown, input string name, input string value);
        if (unknown && !seen_unknown[port]) begin
            seen_unknown[port] = 1'b1;
            $display("UNKNOWN %s %s at %.2f ns, %s", name, value, $realtime, phase);
        end
    endtask

    task automatic sample();
        note_unknown(0, $isunknown(code), "code", $sformatf("%b", code));
        note_unknown(1, $isunknown(half), "half", $sformatf("%b", half));
        note_unknown(2, $isunknown(busy), "busy", $sformatf("%b", busy));
        note_unknown(3, $isunknown(done), "done", $sformatf("%b", done));
        note_unknown(4, $isunknown(gain), "gain", $sformatf("%b", gain));
    endtask

    always #1.0 if (checking) sample();

    initial begin
        gain_in = 4'd6;

        // power-up: rst_n still unknown while the clock runs
        #60.0;
        $display("offset_search_reset_tb: before reset code %b half %b busy %b done %b gain %b",
                 code, half, busy, done, gain);

        rst_n = 1'b0;
        #0.01;
        checking = 1;
        sample();
        #(4 * PERIOD_NS);

        // release just after a rising edge, the latest phase
        @(posedge clk);
        #0.01;
        rst_n = 1'b1;
        phase = "after release";
        #(RUN_NS - 200.0);

        phase = "after a gain_in change";
        gain_in = 4'd11;
        #200.0;
        checking = 0;

        if (done !== 1'b1)
            $display("offset_search_reset_tb: done had not risen %.0f ns after release", RUN_NS);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
