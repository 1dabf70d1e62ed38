// Output offset trim for tulvga. After reset is released we hold the DAC at
// mid-scale for SETTLE_PERIODS clock periods, while a reset's gain change and
// DAC step settle, then run a successive-approximation search MSB first, one bit a
// period. A trial bit set on a rising edge is kept if the comparator, which
// evaluates in the low phase, still reports V(outp) > V(outn) at the next
// rising edge. After the sixth decision we steer the half cell, raise done and
// drop busy, and everything holds until the next reset.

module offset_search #(
    parameter int SETTLE_PERIODS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic [3:0] gain_in,
    output logic [5:0] code,
    output logic       half,
    output logic       busy,
    output logic       done,
    output logic [3:0] gain
);

    localparam int WAIT_WIDTH = (SETTLE_PERIODS > 0) ? $clog2(SETTLE_PERIODS + 1) : 1;
    localparam logic [WAIT_WIDTH-1:0] WAIT_LAST = WAIT_WIDTH'(SETTLE_PERIODS);

    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [5:0]            trial;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Settle wait and search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code       <= 6'b100000;
            trial      <= 6'b100000;
            half       <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            wait_count <= '0;
        end else if (!busy && !done) begin
            busy <= 1'b1;
        end else if (busy) begin
            if (wait_count != WAIT_LAST) begin
                wait_count <= wait_count + 1'b1;
            end else begin
                code  <= (code & ~trial) | (dec ? trial : 6'b0) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    half <= 1'b1;
                    done <= 1'b1;
                    busy <= 1'b0;
                end
            end
        end
    end

    // The search runs at maximum gain because a trim made at a low gain code
    // leaves a larger residual at code 15.
    assign gain = done ? gain_in : 4'hF;

endmodule
