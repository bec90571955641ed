// ============================================================================
// offset_search.sv  successive-approximation comparator offset search
// ============================================================================
`timescale 1ns/1ps

module offset_search (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       comp,
    output logic       cal,
    output logic       thr,
    output logic [4:0] trim,
    output logic       ready,
    output logic       det
);

    typedef enum logic [3:0] {
        RESET  = 4'd0,
        WAIT0  = 4'd1,
        WAIT1  = 4'd2,
        BIT4   = 4'd3,
        BIT3   = 4'd4,
        BIT2   = 4'd5,
        BIT1   = 4'd6,
        BIT0   = 4'd7,
        FINAL  = 4'd8,
        DONE   = 4'd9
    } state_t;

    state_t     state;
    logic [2:0] sync;
    logic       reset_n;

    // reset and synchroniser
    // Every flop runs on the falling edge, because the comparator decides
    // while clk is high and its output is stable at the falling edge.
    assign reset_n = en & bias_ok;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) sync <= 3'b000;
        else          sync <= {sync[1:0], 1'b1};
    end

    // search
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            trim  <= 5'b10000;
            cal   <= 1'b1;
            thr   <= 1'b0;
            ready <= 1'b0;
            det   <= 1'b0;
        end else begin
            det <= ready & comp;

            case (state)
                RESET: if (sync[2]) state <= WAIT0;
                WAIT0: state <= WAIT1;
                WAIT1: begin
                    trim  <= 5'b10000;
                    state <= BIT4;
                end
                BIT4: begin
                    trim[4] <= comp;
                    trim[3] <= 1'b1;
                    state   <= BIT3;
                end
                BIT3: begin
                    trim[3] <= comp;
                    trim[2] <= 1'b1;
                    state   <= BIT2;
                end
                BIT2: begin
                    trim[2] <= comp;
                    trim[1] <= 1'b1;
                    state   <= BIT1;
                end
                BIT1: begin
                    trim[1] <= comp;
                    trim[0] <= 1'b1;
                    state   <= BIT0;
                end
                BIT0: begin
                    trim[0] <= comp;
                    state   <= FINAL;
                end
                FINAL: begin
                    cal   <= 1'b0;
                    thr   <= 1'b1;
                    ready <= 1'b1;
                    state <= DONE;
                end
                DONE: state <= DONE;
                default: begin
                    state <= RESET;
                    trim  <= 5'b10000;
                    cal   <= 1'b1;
                    thr   <= 1'b0;
                    ready <= 1'b0;
                end
            endcase
        end
    end

endmodule
