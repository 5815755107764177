`timescale 1ns / 1ps

`define CHECK(condition, message) \
    begin \
        checks++; \
        if ((condition) !== 1'b1) \
            fail($sformatf message); \
    end

module logic_tb;

    localparam realtime PERIOD = 5.0;
    localparam realtime SAMPLE = PERIOD / 4;
    localparam int CODES = 1024;
    localparam int LAST_SLOT = 16;
    localparam int SLOT_CLOCKS = 256;
    localparam int REFRESH_CLOCKS = (LAST_SLOT + 1) * SLOT_CLOCKS;
    localparam int HOLD_CLOSE = 16;
    localparam int HOLD_OPEN = 240;
    localparam logic [16:0] RESET_SELECT = 17'h1_0000;
    localparam int SEED = 11;
    localparam int REPORTED = 20;

    typedef enum int {OTHER, RAMP, SHUFFLE} pass_t;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic [9:0]  data = '0;
    pass_t       data_pass = OTHER;

    logic [14:0] thermo;
    logic [5:0]  binary;
    logic [16:0] select, hold;
    real         current;
    logic [15:0] cell_at, spare_at;
    logic        spare_cal;

    csdac_logic dut (
        .CLK  (clock),
        .RST_N(reset_n),
        .D    (data),
        .T    (thermo),
        .B    (binary),
        .SEL  (select),
        .HOLD (hold)
    );

    csdac_model model (
        .CLK      (clock),
        .T        (thermo),
        .B        (binary),
        .SEL      (select),
        .HOLD     (hold),
        .IOUT     (current),
        .CELL_AT  (cell_at),
        .SPARE_AT (spare_at),
        .SPARE_CAL(spare_cal)
    );

    always #(PERIOD / 2) clock = ~clock;

    // failure count
    int failures = 0, checks = 0, clocks = 0;
    bit finished = 1'b0;

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t: %s", $realtime, message);
        else if (failures == REPORTED + 1)
            $display("FAIL further failures are counted and not printed");
    endfunction

    // expected logic state
    // The reference follows the logic's own timing: the synchroniser releases on the second
    // falling edge after RST_N rises, and that edge still loads zeros into both registers.
    bit          expect_reset = 1'b1;
    int          release_edges = 0;
    logic [9:0]  expect_input = '0, expect_output = '0, latched_code = '0;
    pass_t       expect_input_pass = OTHER, expect_output_pass = OTHER, latched_pass = OTHER;
    int          expect_slot = LAST_SLOT, expect_clock = SLOT_CLOCKS - 1;
    int          period_clocks = 0, complete_periods = 0;
    bit          reset_since_sample = 1'b0;

    always @(negedge reset_n) begin
        release_edges = 0;
        expect_reset = 1'b1;
        expect_input = '0;
        expect_output = '0;
        expect_input_pass = OTHER;
        expect_output_pass = OTHER;
        expect_slot = LAST_SLOT;
        expect_clock = SLOT_CLOCKS - 1;
        period_clocks = 0;
        reset_since_sample = 1'b1;
    end

    always @(negedge clock) begin
        if (expect_reset) begin
            expect_input = '0;
            expect_output = '0;
            expect_input_pass = OTHER;
            expect_output_pass = OTHER;
        end else begin
            expect_output = expect_input;
            expect_output_pass = expect_input_pass;
            expect_input = data;
            expect_input_pass = data_pass;
        end

        if (reset_n && release_edges < 2)
            release_edges++;
        expect_reset = !reset_n || release_edges < 2;
    end

    always @(posedge clock) begin
        clocks++;
        latched_code = expect_output;
        latched_pass = expect_output_pass;

        if (expect_reset) begin
            expect_slot = LAST_SLOT;
            expect_clock = SLOT_CLOCKS - 1;
            period_clocks = 0;
        end else if (expect_clock == SLOT_CLOCKS - 1) begin
            expect_clock = 0;
            if (expect_slot == LAST_SLOT) begin
                expect_slot = 0;
                if (period_clocks == REFRESH_CLOCKS)
                    complete_periods++;
                period_clocks = 1;
            end else begin
                expect_slot++;
                period_clocks++;
            end
        end else begin
            expect_clock++;
            period_clocks++;
        end
    end

    // checks
    bit ramp_seen [CODES];
    bit shuffle_seen [CODES];
    logic [16:0] previous_select = RESET_SELECT;

    function automatic logic [16:0] expected_hold();
        if (expect_clock >= HOLD_CLOSE && expect_clock < HOLD_OPEN)
            return 17'd1 << expect_slot;
        return '0;
    endfunction

    // Icarus 13 returns 1 from $isunknown of a concatenation inside an expression, so the bits are
    // passed through an argument first.
    function automatic bit known(logic [63:0] value);
        return !$isunknown(value);
    endfunction

    task automatic check_positions();
        `CHECK(known({cell_at, spare_at, spare_cal}),
               ("unknown position outputs CELL_AT %b SPARE_AT %b SPARE_CAL %b", cell_at, spare_at, spare_cal))
        for (int k = 0; k < 16; k++)
            `CHECK(cell_at[k] + spare_at[k] == 1,
                   ("position %0d served by CELL_AT %b SPARE_AT %b", k, cell_at[k], spare_at[k]))
        `CHECK($countones(spare_at) + spare_cal == 1,
               ("spare has %0d paths (SPARE_AT %b SPARE_CAL %b)", $countones(spare_at) + spare_cal, spare_at,
                spare_cal))
    endtask

    task automatic check_clock();
        real expected_current;

        // logic outputs
        `CHECK(known({thermo, binary, select, hold}),
               ("unknown logic outputs T %b B %b SEL %b HOLD %b", thermo, binary, select, hold))

        // code to IOUT
        // The splitter's dump unit always goes to OUTN, so IOUTP + IOUTN is 1024 LSB and the
        // difference runs from -1024 to 1022 LSB.
        expected_current = 2.0 * latched_code - 1024.0;
        `CHECK(current == expected_current,
               ("IOUT %f, expected %f for code %0d", current, expected_current, latched_code))
        if (current == expected_current) begin
            if (latched_pass == RAMP)
                ramp_seen[latched_code] = 1'b1;
            else if (latched_pass == SHUFFLE)
                shuffle_seen[latched_code] = 1'b1;
        end

        // sequencer order
        `CHECK(select == 17'd1 << expect_slot,
               ("SEL %h in slot %0d clock %0d", select, expect_slot, expect_clock))
        `CHECK($onehot(select), ("SEL %h not one-hot", select))
        if (select !== previous_select && !reset_since_sample)
            `CHECK(expect_clock == 0 && select == {previous_select[15:0], previous_select[16]},
                   ("SEL steps from %h to %h at clock %0d", previous_select, select, expect_clock))

        // hold window
        `CHECK(hold == expected_hold(),
               ("HOLD %h in slot %0d clock %0d, expected %h", hold, expect_slot, expect_clock, expected_hold()))
        `CHECK((hold & ~select) == '0, ("HOLD %h outside its slot, SEL %h", hold, select))

        check_positions();
        previous_select = select;
        reset_since_sample = 1'b0;
    endtask

    task automatic check_reset_state();
        `CHECK(select == RESET_SELECT && hold == '0 && thermo == '0 && binary == '0,
               ("reset state SEL %h HOLD %h T %b B %b", select, hold, thermo, binary))
        check_positions();
    endtask

    // stimulus
    int order [CODES];
    int seed = SEED;

    task automatic next_clock();
        @(posedge clock);
        #(SAMPLE);
        check_clock();
    endtask

    task automatic drive(int code, pass_t pass);
        data = 10'(code);
        data_pass = pass;
    endtask

    task automatic random_clocks_until_slot(int slot, int clock_in_slot);
        do begin
            next_clock();
            drive($random(seed), OTHER);
        end while (expect_slot != slot || expect_clock != clock_in_slot);
    endtask

    // the falling half of each clock carries the position check alone
    always @(negedge clock) begin
        #(SAMPLE);
        check_positions();
    end

    initial begin
        int swap, other;

        for (int i = 0; i < CODES; i++)
            order[i] = i;
        for (int i = CODES - 1; i > 0; i--) begin
            other = {$random(seed)} % (i + 1);
            swap = order[i];
            order[i] = order[other];
            order[other] = swap;
        end

        // RST_N falls after time 0 to give the asynchronous reset an edge
        #1 reset_n = 1'b0;
        #0.2 check_reset_state();
        repeat (4) next_clock();
        #0.5 reset_n = 1'b1;

        // both code passes after the first load
        repeat (3) next_clock();
        for (int code = 0; code < CODES; code++) begin
            next_clock();
            drive(code, RAMP);
        end
        for (int i = 0; i < CODES; i++) begin
            next_clock();
            drive(order[i], SHUFFLE);
        end

        // two whole refresh periods, then a reset in the middle of slot 9
        while (complete_periods < 2) begin
            next_clock();
            drive($random(seed), OTHER);
        end
        random_clocks_until_slot(9, 100);
        #0.5 reset_n = 1'b0;
        #0.2 check_reset_state();
        repeat (3) next_clock();
        #0.5 reset_n = 1'b1;

        // a reset in the last clock of slot 5, released just before a falling edge
        random_clocks_until_slot(5, SLOT_CLOCKS - 1);
        #(PERIOD - SAMPLE - 0.25) reset_n = 1'b0;
        #0.2 check_reset_state();
        repeat (2) next_clock();
        #(PERIOD / 2 - SAMPLE - 0.25) reset_n = 1'b1;

        // one more whole refresh period
        while (complete_periods < 3) begin
            next_clock();
            drive($random(seed), OTHER);
        end
        repeat (8) begin
            next_clock();
            drive($random(seed), OTHER);
        end

        finished = 1'b1;
        $finish;
    end

    final begin
        int ramp_missing, shuffle_missing;

        if (!finished)
            fail("the run stopped before the end of its stimulus");
        if (clocks == 0 || checks == 0)
            fail($sformatf("%0d clocks and %0d checks ran", clocks, checks));
        if (complete_periods < 3)
            fail($sformatf("%0d whole refresh periods ran, 3 planned", complete_periods));

        ramp_missing = 0;
        shuffle_missing = 0;
        for (int code = 0; code < CODES; code++) begin
            ramp_missing += !ramp_seen[code];
            shuffle_missing += !shuffle_seen[code];
        end
        if (ramp_missing != 0)
            fail($sformatf("%0d codes of the ramp never reached IOUT", ramp_missing));
        if (shuffle_missing != 0)
            fail($sformatf("%0d codes of the shuffled pass never reached IOUT", shuffle_missing));

        $display("clocks = %0d", clocks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    end

endmodule
