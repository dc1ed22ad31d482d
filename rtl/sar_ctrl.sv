// ==========================================================================
// sar_ctrl.sv    SAR conversion and power-down controller
// ==========================================================================

module sar_ctrl (
    input  logic       clk,
    input  logic       start,
    input  logic       pd,
    input  logic       comp_p,
    input  logic       comp_n,
    output logic       trk,
    output logic       park,
    output logic       ckc,
    output logic [6:0] en,
    output logic [6:0] dir,
    output logic [7:0] d,
    output logic       eoc
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;

    // ======================================================================
    // Power-down release
    // ======================================================================

    // PD clears both stages at once, so the controller resets and PARK rises
    // without a clock. Release walks through the stages on the free-running clock.
    logic [1:0] release_sync;
    logic       rst_n;

    always_ff @(posedge clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    assign rst_n = release_sync[1];
    assign park  = ~rst_n;

    // internal clock gate
    logic gclk;

    sar_clock_gate clock_gate (
        .clk    (clk),
        .enable (rst_n),
        .gclk   (gclk)
    );

    // ======================================================================
    // Cycle counter, rising edge
    // ======================================================================

    logic       busy;
    logic [3:0] cycle;
    logic       hold_rise;
    logic       hold_fall;
    logic       deciding;
    logic [7:0] result;
    logic [6:0] enable;
    logic [6:0] direction;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            cycle     <= 4'd0;
            hold_rise <= 1'b0;
            d         <= 8'd0;
            eoc       <= 1'b0;
        end else begin
            // end of conversion
            eoc <= busy && cycle == LAST_CYCLE;
            if (busy && cycle == LAST_CYCLE)
                d <= result;

            // START is sampled in idle and at the edge that closes cycle 11
            if (!busy || cycle == LAST_CYCLE) begin
                busy  <= start;
                cycle <= 4'd0;
            end else begin
                cycle <= cycle + 4'd1;
            end

            // inputs held from cycle 2 to cycle 10
            hold_rise <= busy && cycle >= 4'd1 && cycle <= 4'd9;
        end

    // ======================================================================
    // Decisions, falling edge
    // ======================================================================

    logic       decision;
    logic [2:0] bit_index;

    // An undecided comparator (both outputs low) and an illegal one (both
    // high) are read as 0.
    assign decision  = comp_p & ~comp_n;
    assign bit_index = 3'(4'd10 - cycle);

    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n) begin
            hold_fall <= 1'b0;
            deciding  <= 1'b0;
            result    <= 8'd0;
            enable    <= 7'd0;
            direction <= 7'd0;
        end else begin
            hold_fall <= hold_rise;
            deciding  <= busy && cycle >= 4'd2 && cycle <= 4'd9;

            // cycles 3 to 10, MSB first
            if (deciding) begin
                result[bit_index] <= decision;
                if (bit_index != 3'd0) begin
                    enable[bit_index - 3'd1]    <= 1'b1;
                    direction[bit_index - 3'd1] <= decision;
                end
            end else begin
                enable    <= 7'd0;
                direction <= 7'd0;
            end
        end

    // ======================================================================
    // Outputs
    // ======================================================================

    // Each output gate combines flops of opposite clock edges, which never
    // switch together, so the outputs carry no glitch.
    assign trk = ~(hold_rise & hold_fall);
    assign ckc = gclk & deciding;
    assign en  = enable & {7{hold_rise}};
    assign dir = direction & {7{hold_rise}};

endmodule
