module control #(
    parameter int HOLD_CYCLES = 2,
    parameter int SETTLE_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic div4,
    output logic lo_hold,
    output logic pre_on,
    output logic mux_div2,
    output logic mux_div4
);

    localparam int COUNT_WIDTH = $clog2(HOLD_CYCLES > SETTLE_CYCLES ? HOLD_CYCLES : SETTLE_CYCLES) + 1;

    typedef enum logic [1:0] {
        IDLE,
        STOP,
        SWITCH
    } phase_t;

    // reset release synchroniser
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // input synchroniser
    logic div4_meta, div4_sync;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            div4_meta <= 1'b0;
            div4_sync <= 1'b0;
        end else begin
            div4_meta <= div4;
            div4_sync <= div4_meta;
        end
    end

    // mode change sequence
    phase_t phase, phase_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic mode, mode_next;
    logic hold_next, mux_div2_next, mux_div4_next;

    always_comb begin
        phase_next = phase;
        count_next = count;
        mode_next = mode;
        hold_next = lo_hold;
        mux_div2_next = mux_div2;
        mux_div4_next = mux_div4;

        case (phase)
            IDLE: begin
                if (div4_sync != mode) begin
                    phase_next = STOP;
                    count_next = COUNT_WIDTH'(HOLD_CYCLES - 1);
                    hold_next = 1'b1;
                    mux_div2_next = 1'b0;
                    mux_div4_next = 1'b0;
                end
            end

            STOP: begin
                if (count == '0) begin
                    phase_next = SWITCH;
                    count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                    mode_next = !mode;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            SWITCH: begin
                if (count == '0) begin
                    phase_next = IDLE;
                    hold_next = 1'b0;
                    mux_div2_next = !mode;
                    mux_div4_next = mode;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            default: begin
                phase_next = IDLE;
                hold_next = 1'b0;
                mux_div2_next = !mode;
                mux_div4_next = mode;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            phase <= IDLE;
            count <= '0;
            mode <= 1'b0;
            lo_hold <= 1'b0;
            mux_div2 <= 1'b1;
            mux_div4 <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            mode <= mode_next;
            lo_hold <= hold_next;
            mux_div2 <= mux_div2_next;
            mux_div4 <= mux_div4_next;
        end
    end

    assign pre_on = mode;

endmodule
