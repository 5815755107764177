`timescale 1ns / 1ps

module logic_reset_tb;

    localparam realtime PERIOD = 5.0;
    localparam realtime SAMPLE = PERIOD / 4;
    localparam int OUTPUT_BITS = 15 + 6 + 17 + 17;
    localparam int LOW_CLOCKS = 6;
    localparam int RELEASED_CLOCKS = 300;
    localparam int PLANNED_CHECKS = 2 * (LOW_CLOCKS + RELEASED_CLOCKS);
    localparam int SEED = 5;

    // The clock starts high so that its first edge is the falling one that takes RST_N into the
    // synchroniser. A rising edge first would find the sequencer's reset unknown and run its
    // else branch, which gives HOLD a value even if its reset is missing.
    logic        clock = 1'b1;
    logic        reset_n = 1'b0;
    logic [9:0]  data = 'x;  // unknown until release, to expose a data register missing from reset
    logic [14:0] thermo;
    logic [5:0]  binary;
    logic [16:0] select, hold;

    csdac_logic dut (
        .CLK  (clock),
        .RST_N(reset_n),
        .D    (data),
        .T    (thermo),
        .B    (binary),
        .SEL  (select),
        .HOLD (hold)
    );

    always #(PERIOD / 2) clock = ~clock;

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int checks = 0;
    int seed = SEED;
    bit finished = 1'b0;

    task automatic check_outputs();
        logic [OUTPUT_BITS-1:0] outputs;

        outputs = {thermo, binary, select, hold};
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
        checks++;
    endtask

    task automatic check_clock();
        @(posedge clock);
        #(SAMPLE) check_outputs();
        @(negedge clock);
        #(SAMPLE) check_outputs();
    endtask

    initial begin
        // RST_N low from time 0 has no edge, so the reset is taken at the first falling edge
        @(negedge clock);

        repeat (LOW_CLOCKS) check_clock();

        reset_n = 1'b1;
        data = 10'($random(seed));
        repeat (RELEASED_CLOCKS) begin
            check_clock();
            data = 10'($random(seed));
        end

        finished = 1'b1;
        $finish;
    end

    // checks that did not run count every output bit as unknown
    final begin
        if (!finished || checks != PLANNED_CHECKS) begin
            $display("FAIL %0d of %0d checks ran", checks, PLANNED_CHECKS);
            unknown = '1;
        end
        if (unknown != '0)
            $display("FAIL unknown bits T %b B %b SEL %b HOLD %b", unknown[54:40], unknown[39:34],
                     unknown[33:17], unknown[16:0]);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
    end

endmodule
