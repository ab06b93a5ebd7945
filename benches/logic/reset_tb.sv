// =============================================================================
// reset_tb.sv -- trim search outputs after reset from unknown inputs
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    localparam real HALF_PERIOD_NS = 2.5;
    localparam int  RESET_CYCLES   = 4;
    localparam int  IDLE_CYCLES    = 8;
    localparam int  PORTS          = 9;

    // clk, start and q stay unknown until driven
    logic       clk;
    logic       rst_n;
    logic       start;
    logic [3:0] q;

    logic       cen;
    logic       wen;
    logic [5:0] addr;
    logic [3:0] d;
    logic [1:0] trim;
    logic       busy;
    logic       done;
    logic       no_pass;
    logic [1:0] code;

    logic [PORTS-1:0] unknown = '0;
    int               samples = 0;

    trim_search dut (.*);

    // -------------------------------------------------------------------------
    // Output check
    // -------------------------------------------------------------------------

    task automatic sample_outputs();
        unknown[0] |= $isunknown(cen);
        unknown[1] |= $isunknown(wen);
        unknown[2] |= $isunknown(addr);
        unknown[3] |= $isunknown(d);
        unknown[4] |= $isunknown(trim);
        unknown[5] |= $isunknown(busy);
        unknown[6] |= $isunknown(done);
        unknown[7] |= $isunknown(no_pass);
        unknown[8] |= $isunknown(code);
        samples++;
    endtask

    task automatic report(input string name, input logic flag);
        $display("port %0s %0s", name, flag ? "unknown" : "known");
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // rst_n starts high and falls at 1 ns, so the asynchronous reset sees a
    // clean edge while the clock is still unknown.

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 sample_outputs();

        clk = 1'b0;
        repeat (RESET_CYCLES) begin
            #HALF_PERIOD_NS clk = 1'b1;
            #HALF_PERIOD_NS clk = 1'b0;
            sample_outputs();
        end

        rst_n = 1'b1;
        start = 1'b0;
        repeat (IDLE_CYCLES) begin
            #HALF_PERIOD_NS clk = 1'b1;
            #HALF_PERIOD_NS clk = 1'b0;
            sample_outputs();
        end

        report("cen",     unknown[0]);
        report("wen",     unknown[1]);
        report("addr",    unknown[2]);
        report("d",       unknown[3]);
        report("trim",    unknown[4]);
        report("busy",    unknown[5]);
        report("done",    unknown[6]);
        report("no_pass", unknown[7]);
        report("code",    unknown[8]);
        $display("samples = %0d", samples);
        $display("unknown_ports = %0d", $countones(unknown));
        $finish;
    end

endmodule
