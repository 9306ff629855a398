`timescale 1ns / 1ns

module cal_fsm (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic       cal,
    output logic       start,
    output logic       cmp_clk,
    output logic [4:0] trim,
    output logic       ready
);

    localparam logic [2:0] SETTLE  = 3'd0;
    localparam logic [2:0] SAR     = 3'd1;
    localparam logic [2:0] RELEASE = 3'd2;
    localparam logic [2:0] HOLD    = 3'd3;
    localparam logic [2:0] DONE    = 3'd4;

    localparam logic [6:0] SETTLE_LAST  = 7'd7;
    localparam logic [6:0] STROBE_START = 7'd1;
    localparam logic [6:0] DECIDE       = 7'd2;
    localparam logic [6:0] RELEASE_LAST = 7'd127;
    localparam logic [6:0] HOLD_LAST    = 7'd31;

    localparam logic [4:0] RESET_CODE = 5'b10000;

    logic       armed;
    logic       sync_first;
    logic       sync_second;
    logic [2:0] state;
    logic [6:0] count;
    logic [4:0] trial;

    assign armed = en & bias_ok;

    // reset synchroniser, asynchronous assert and clocked release
    always_ff @(posedge clk or negedge armed) begin
        if (!armed) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    always_ff @(posedge clk or negedge sync_second) begin
        if (!sync_second) begin
            state   <= SETTLE;
            count   <= '0;
            trial   <= RESET_CODE;
            cal     <= 1'b1;
            start   <= 1'b0;
            cmp_clk <= 1'b0;
            trim    <= RESET_CODE;
            ready   <= 1'b0;
        end else begin
            case (state)

                // both amplifier inputs on the reference, trim already on the first trial
                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state <= SAR;
                        count <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // two cycles of settling, then one strobe per bit
                SAR: begin
                    count <= count + 7'd1;
                    if (count == STROBE_START)
                        cmp_clk <= 1'b1;
                    if (count == DECIDE) begin
                        count   <= '0;
                        cmp_clk <= 1'b0;
                        trial   <= trial >> 1;
                        trim    <= (cmp ? trim & ~trial : trim) | (trial >> 1);
                        if (trial[0]) begin
                            state <= RELEASE;
                            cal   <= 1'b0;
                            start <= 1'b1;
                        end
                    end
                end

                // the loop tracks the soft-start ramp with its load nodes near balance, so a comparator
                // flip does not mark arrival and the release runs for the slowest ramp's full count
                RELEASE: begin
                    if (count == RELEASE_LAST) begin
                        state <= HOLD;
                        count <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // bleeder stays on while the overshoot decays
                HOLD: begin
                    if (count == HOLD_LAST) begin
                        state <= DONE;
                        start <= 1'b0;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                DONE: ;

                // an unused encoding restarts the calibration
                default: begin
                    state   <= SETTLE;
                    count   <= '0;
                    trial   <= RESET_CODE;
                    cal     <= 1'b1;
                    start   <= 1'b0;
                    cmp_clk <= 1'b0;
                    trim    <= RESET_CODE;
                    ready   <= 1'b0;
                end

            endcase
        end
    end

endmodule
