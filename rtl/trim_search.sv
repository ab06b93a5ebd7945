// =============================================================================
// trim_search.sv -- production-test search for the replica trim code
// =============================================================================

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    // macro port
    output logic       cen,
    output logic       wen,
    output logic [5:0] addr,
    output logic [3:0] d,
    output logic [1:0] trim,
    input  logic [3:0] q,

    // result
    output logic       busy,
    output logic       done,
    output logic       no_pass,
    output logic [1:0] code
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WRITE,
        READ,
        CHECK,
        FINISH
    } state_t;

    state_t     state;
    logic [5:0] word;
    logic [3:0] q_sampled;
    logic [3:0] expect_issued;
    logic [3:0] expect_sampled;
    logic       read_issued;
    logic       read_sampled;
    logic       mismatch;

    // Checkerboard: word (row, group) holds 1111 when row and group differ in
    // their low bit, so every column alternates from row to row.
    function automatic logic [3:0] checkerboard(input logic row_bit, input logic group_bit);
        checkerboard = {4{row_bit ^ group_bit}};
    endfunction

    // -------------------------------------------------------------------------
    // Read data capture
    // -------------------------------------------------------------------------
    // The macro takes a read at the edge after cen falls, and its data is
    // captured at the edge after that, with no logic in front of the register,
    // since the access takes most of the cycle.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_issued    <= 1'b0;
            read_sampled   <= 1'b0;
            expect_issued  <= '0;
            expect_sampled <= '0;
            q_sampled      <= '0;
        end else begin
            read_issued    <= !cen && wen;
            expect_issued  <= checkerboard(addr[2], addr[0]);
            read_sampled   <= read_issued;
            expect_sampled <= expect_issued;
            q_sampled      <= q;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // trim only moves while the macro is idle, and a SETTLE cycle keeps cen
    // high before the first access at the new code.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            word     <= '0;
            mismatch <= 1'b0;
            cen      <= 1'b1;
            wen      <= 1'b1;
            addr     <= '0;
            d        <= '0;
            trim     <= 2'd0;
            busy     <= 1'b0;
            done     <= 1'b0;
            no_pass  <= 1'b0;
            code     <= 2'd0;
        end else begin
            cen <= 1'b1;
            wen <= 1'b1;

            // Case inequality, so that an output left floating counts as a
            // failure in simulation.
            if (read_sampled && (q_sampled !== expect_sampled))
                mismatch <= 1'b1;

            case (state)
                IDLE: begin
                    if (start) begin
                        state   <= SETTLE;
                        trim    <= 2'd0;
                        busy    <= 1'b1;
                        done    <= 1'b0;
                        no_pass <= 1'b0;
                    end
                end

                SETTLE: begin
                    state    <= WRITE;
                    word     <= '0;
                    mismatch <= 1'b0;
                end

                WRITE: begin
                    cen  <= 1'b0;
                    wen  <= 1'b0;
                    addr <= word;
                    d    <= checkerboard(word[2], word[0]);
                    word <= word + 6'd1;
                    if (word == 6'd63)
                        state <= READ;
                end

                READ: begin
                    cen  <= 1'b0;
                    addr <= word;
                    word <= word + 6'd1;
                    if (word == 6'd63)
                        state <= CHECK;
                end

                // The last read is compared three edges after it is issued.
                CHECK: begin
                    if (cen && !read_issued && !read_sampled)
                        state <= FINISH;
                end

                FINISH: begin
                    if (!mismatch) begin
                        code  <= (trim == 2'd3) ? 2'd3 : trim + 2'd1;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (trim == 2'd3) begin
                        code    <= 2'd3;
                        no_pass <= 1'b1;
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end else begin
                        trim  <= trim + 2'd1;
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
