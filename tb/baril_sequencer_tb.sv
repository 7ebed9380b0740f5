// Self-checking testbench of baril_sequencer with a cycle model of the macro
`timescale 1ns / 1ps

module baril_sequencer_tb;

    localparam int BIAS_CYCLES = 16;
    localparam int WAKE_CYCLES = 8;
    localparam real PERIOD = 10.0;
    localparam real OUTPUT_DELAY = 1.0;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n;
    logic req = 1'b0;
    logic we = 1'b0;
    logic ret_req = 1'b0;
    logic [3:0] address = '0;
    logic [15:0] data = '0;
    logic cen_n, wen_n, foot_en, reg_en, ready, retained;

    int failures = 0;
    int reset_unknowns = 0;
    int cycle = 0;

    baril_sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk, .rst_n, .req, .we, .ret_req,
        .cen_n, .wen_n, .foot_en, .reg_en, .ready, .retained
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t, cycle %0d: %s", $realtime, cycle, message);
    endtask

    // Macro model
    // CEN, WEN, A and D are all sampled at the rising edge, as the transistor macro does.
    logic [15:0] memory [16];
    logic [15:0] q;
    int accesses = 0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cen_n === 1'b0) begin
            accesses <= accesses + 1;
            if (ready !== 1'b1) fail("access accepted while ready was low");
            if (foot_en !== 1'b1 || reg_en !== 1'b0) fail("access with VVSS not tied to ground");
            if (wen_n === 1'b0) memory[address] <= data;
            else if (wen_n === 1'b1) q <= memory[address];
            else fail("wen_n unknown during an access");
        end else if (cen_n !== 1'b1) begin
            fail("cen_n unknown at a clock edge");
        end
    end

    // Footer and regulator never both off
    // With neither device holding VVSS the array's leakage floats it up, so the model loses every word.
    always @(foot_en or reg_en) begin
        if (foot_en === 1'b0 && reg_en === 1'b0) begin
            fail("foot_en and reg_en both low");
            for (int i = 0; i < 16; i++) memory[i] = 'x;
        end
    end

    // Edge times of the retention outputs
    int ready_fell, reg_rose, reg_fell, foot_fell, foot_rose, retained_rose, retained_fell, ready_rose;

    always @(negedge ready) ready_fell = cycle;
    always @(posedge ready) ready_rose = cycle;
    always @(posedge reg_en) reg_rose = cycle;
    always @(negedge reg_en) reg_fell = cycle;
    always @(negedge foot_en) foot_fell = cycle;
    always @(posedge foot_en) foot_rose = cycle;
    always @(posedge retained) retained_rose = cycle;
    always @(negedge retained) retained_fell = cycle;

    // Processor side
    // Requests change a little after the edge, like the outputs of a flop in the processor.
    task automatic request(input logic write, input logic [3:0] word, input logic [15:0] value);
        @(posedge clk);
        #(OUTPUT_DELAY);
        req = 1'b1;
        we = write;
        address = word;
        data = value;
    endtask

    task automatic idle();
        @(posedge clk);
        #(OUTPUT_DELAY);
        req = 1'b0;
        we = 1'b0;
    endtask

    task automatic expect_q(input logic [15:0] value, input string what);
        @(posedge clk);
        #(OUTPUT_DELAY / 2);
        if (q !== value) fail($sformatf("%s read %h, expected %h", what, q, value));
    endtask

    function automatic int unknowns();
        logic [5:0] outputs = {cen_n, wen_n, foot_en, reg_en, ready, retained};
        int count = 0;
        for (int i = 0; i < 6; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(input logic condition, input string message);
        if (!condition) fail(message);
    endtask

    // Unknown outputs
    // Outside a reset an unknown output is a failure wherever it appears: at any change of an output and
    // at every clock edge, also while the clock is stopped in retention.
    logic in_reset = 1'b1;

    always @(cen_n or wen_n or foot_en or reg_en or ready or retained or posedge clk) begin
        #0;
        if (!in_reset && unknowns() != 0)
            fail($sformatf("unknown output, cen_n wen_n foot_en reg_en ready retained = %b%b%b%b%b%b",
                           cen_n, wen_n, foot_en, reg_en, ready, retained));
    end

    int entry_edge, wake_edge, accesses_before;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int i = 0; i < 16; i++) memory[i] = 16'h0000;

        // Reset
        // rst_n starts unknown and then falls, so the flops see the asynchronous reset as an event.
        rst_n = 1'bx;
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        #(PERIOD * 0.2);
        reset_unknowns += unknowns();
        check(foot_en === 1'b1 && reg_en === 1'b0 && retained === 1'b0 && ready === 1'b0,
              "outputs during reset are not foot_en 1, reg_en 0, retained 0, ready 0");
        repeat (2) @(posedge clk);
        #(PERIOD * 0.25);
        rst_n = 1'b1;
        reset_unknowns += unknowns();
        @(posedge clk);
        #(OUTPUT_DELAY);
        reset_unknowns += unknowns();
        in_reset = 1'b0;
        check(ready === 1'b1, "ready did not rise at the first edge after reset");
        check(foot_en === 1'b1 && reg_en === 1'b0, "footer or regulator wrong after reset");

        // Back-to-back write 3, read 5, read 3
        request(1'b1, 4'd5, 16'h5a5a);
        request(1'b1, 4'd3, 16'h1111);
        idle();
        request(1'b1, 4'd3, 16'hc3c3);
        request(1'b0, 4'd5, 16'hxxxx);
        check(memory[3] === 16'hc3c3, "write of word 3 was lost");
        request(1'b0, 4'd3, 16'hxxxx);
        check(q === 16'h5a5a, $sformatf("word 5 read %h after the write of word 3", q));
        idle();
        check(q === 16'hc3c3, $sformatf("word 3 read %h right after its write", q));

        // Reads one cycle apart
        request(1'b0, 4'd5, 16'hxxxx);
        expect_q(16'h5a5a, "word 5");
        idle();

        // Entry, with a write in flight at the request edge
        @(posedge clk);
        #(OUTPUT_DELAY);
        ret_req = 1'b1;
        req = 1'b1;
        we = 1'b1;
        address = 4'd7;
        data = 16'hbeef;
        entry_edge = cycle + 1;
        @(posedge clk);
        #(OUTPUT_DELAY);
        accesses_before = accesses;
        address = 4'd9;
        data = 16'hffff;
        wait (retained === 1'b1);
        #(OUTPUT_DELAY);
        check(ready_fell == entry_edge, $sformatf("ready fell at edge +%0d", ready_fell - entry_edge));
        check(reg_rose == entry_edge + 1, $sformatf("reg_en rose at edge +%0d", reg_rose - entry_edge));
        check(foot_fell == entry_edge + 1 + BIAS_CYCLES, $sformatf("foot_en fell at edge +%0d", foot_fell - entry_edge));
        check(retained_rose == foot_fell, "retained did not rise with foot_en low");
        check(foot_en === 1'b0 && reg_en === 1'b1, "footer or regulator wrong in retention");

        // Clock stopped in retention
        @(negedge clk);
        clock_on = 1'b0;
        #(PERIOD * 20);
        check(retained === 1'b1 && foot_en === 1'b0 && reg_en === 1'b1, "retention state lost with the clock stopped");
        ret_req = 1'b0;
        #(PERIOD * 2);
        clock_on = 1'b1;

        // Wake
        wake_edge = cycle + 1;
        wait (ready === 1'b1);
        #(OUTPUT_DELAY);
        req = 1'b0;
        we = 1'b0;
        check(reg_fell == wake_edge, $sformatf("reg_en fell at wake edge +%0d", reg_fell - wake_edge));
        check(foot_rose == wake_edge, $sformatf("foot_en rose at wake edge +%0d", foot_rose - wake_edge));
        check(retained_fell == wake_edge, $sformatf("retained fell at wake edge +%0d", retained_fell - wake_edge));
        check(ready_rose == wake_edge + WAKE_CYCLES, $sformatf("ready rose at wake edge +%0d", ready_rose - wake_edge));
        check(accesses == accesses_before, $sformatf("%0d requests accepted while not ready", accesses - accesses_before));
        check(memory[9] === 16'h0000, "word 9 was written while not ready");
        check(memory[7] === 16'hbeef, "the write in flight at the entry edge was lost");

        // Read back after wake
        request(1'b0, 4'd7, 16'hxxxx);
        expect_q(16'hbeef, "word 7 after wake");
        request(1'b0, 4'd5, 16'hxxxx);
        expect_q(16'h5a5a, "word 5 after wake");
        idle();
        check(ready === 1'b1, "ready low after the reads");

        // Reset in retention
        // The footer must close and the regulator turn off at once, and the array keeps its data.
        @(posedge clk);
        #(OUTPUT_DELAY);
        ret_req = 1'b1;
        wait (retained === 1'b1);
        #(OUTPUT_DELAY);
        in_reset = 1'b1;
        rst_n = 1'b0;
        #(PERIOD * 0.1);
        reset_unknowns += unknowns();
        check(foot_en === 1'b1 && reg_en === 1'b0 && retained === 1'b0 && ready === 1'b0,
              "outputs after a reset in retention are not foot_en 1, reg_en 0, retained 0, ready 0");
        ret_req = 1'b0;
        @(posedge clk);
        #(PERIOD * 0.25);
        rst_n = 1'b1;
        @(posedge clk);
        #(OUTPUT_DELAY);
        reset_unknowns += unknowns();
        in_reset = 1'b0;
        check(ready === 1'b1, "ready did not rise at the first edge after a reset in retention");
        request(1'b0, 4'd7, 16'hxxxx);
        expect_q(16'hbeef, "word 7 after a reset in retention");
        idle();

        $display("SEQUENCER_TB failures=%0d reset_unknowns=%0d", failures, reset_unknowns);
        $finish;
    end

    initial begin
        #(PERIOD * 1000);
        fail("time-out");
        $display("SEQUENCER_TB failures=%0d reset_unknowns=%0d", failures, reset_unknowns);
        $finish;
    end

endmodule
