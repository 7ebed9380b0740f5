// Access gating and retention sequencing for the BARIL macro.
// Requests pass to the macro as cen_n through a single NAND enabled by the registered ready bit, so CEN,
// WEN, address and data all come from the same processor edge. A retention request drops ready, turns the
// regulator on with the footer still closed, waits for its bias and only then opens the footer.
// Wake closes the footer and turns the regulator off in one edge, then holds ready low for a few cycles.

module baril_sequencer #(
    parameter int BIAS_CYCLES = 16,
    parameter int WAKE_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic we,
    input  logic ret_req,
    output logic cen_n,
    output logic wen_n,
    output logic foot_en,
    output logic reg_en,
    output logic ready,
    output logic retained
);

    localparam int COUNT_MAX = (BIAS_CYCLES > WAKE_CYCLES) ? BIAS_CYCLES : WAKE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX);

    typedef enum logic [2:0] {
        ACTIVE,
        ENTRY,
        BIAS,
        HOLD,
        WAKE
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;

    // Access gating
    assign cen_n = ~(req & ready);
    assign wen_n = ~we;

    // Once started, entry runs to the hold state even if ret_req drops, so the footer and the regulator
    // only ever change in the two orders that keep VVSS held.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= ACTIVE;
            count    <= '0;
            ready    <= 1'b0;
            foot_en  <= 1'b1;
            reg_en   <= 1'b0;
            retained <= 1'b0;
        end else begin
            case (state)
                ACTIVE: begin
                    if (ready && ret_req) begin
                        ready <= 1'b0;
                        state <= ENTRY;
                    end else begin
                        ready <= 1'b1;
                    end
                end

                ENTRY: begin
                    reg_en <= 1'b1;
                    count  <= '0;
                    state  <= BIAS;
                end

                BIAS: begin
                    if (count == COUNT_WIDTH'(BIAS_CYCLES - 1)) begin
                        foot_en  <= 1'b0;
                        retained <= 1'b1;
                        state    <= HOLD;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                HOLD: begin
                    if (!ret_req) begin
                        foot_en  <= 1'b1;
                        reg_en   <= 1'b0;
                        retained <= 1'b0;
                        count    <= '0;
                        state    <= WAKE;
                    end
                end

                WAKE: begin
                    if (count == COUNT_WIDTH'(WAKE_CYCLES - 1)) begin
                        ready <= 1'b1;
                        state <= ACTIVE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    foot_en  <= 1'b1;
                    reg_en   <= 1'b0;
                    retained <= 1'b0;
                    ready    <= 1'b0;
                    state    <= ACTIVE;
                end
            endcase
        end
    end

endmodule
