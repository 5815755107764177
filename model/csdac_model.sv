`timescale 1ns / 1ps

module csdac_model (
    input  logic        CLK,
    input  logic [14:0] T,
    input  logic [5:0]  B,
    input  logic [16:0] SEL,
    input  logic [16:0] HOLD,
    output real         IOUT,
    output logic [15:0] CELL_AT,
    output logic [15:0] SPARE_AT,
    output logic        SPARE_CAL
);

    localparam int CELLS = 17;
    localparam int SPARE = 16;
    localparam int TAPS = 16;
    localparam real LSB_AMPERE = 250.0e-6 / 64.0;
    localparam real LOAD_OHM = 50.0;

    // element currents, in LSB, from the static block runs
    real cell_after [CELLS];      // current at the end of the cell's refresh
    real cell_before [CELLS];     // current before its first refresh
    real spare_shift [16];        // spare's current at position k less its own in slot 16
    real droop_per_us [CELLS];    // drift of a held cell
    real thermo_share [15];       // fraction of the position current that reaches the output
    real thermo_conductance [15]; // relative loss of that current per volt on its output
    real binary_share [6];        // fraction of the splitter input in each binary branch
    real binary_conductance [6];
    real dump_share;
    real refresh_noise;           // rms error that each refresh leaves, LSB

    // signed charges in LSB periods, from the dynamic block runs
    real toggle_up [7][2];        // element type (0 thermometer, 1..6 binary bit 0..5), then taps
    real toggle_down [7][2];
    real toggle_slope [7][2];     // a toggle's extra charge per volt of OUTP less OUTN before it
    real handover [CELLS][TAPS];  // a position changing its cell, by the slot entered
    real kick [TAPS];             // relative gain step of every cell after a slot boundary
    real boundary_step [2];       // extra charge of a boundary per LSB that its edge's code step moves the output

    // state
    real current [CELLS];
    real age_us [CELLS];
    int  refreshed [CELLS];
    logic [14:0] thermo_state;
    logic [5:0]  binary_state;
    logic [16:0] select_state;
    logic [16:0] hold_state;
    real charge [TAPS];
    real output_volt;
    real gain [TAPS];
    realtime last_edge;
    int  seed;
    bit  calibrated_start;

    // ideal parameters
    initial begin
        for (int c = 0; c < CELLS; c++) begin
            cell_after[c] = 64.0;
            cell_before[c] = 64.0;
            droop_per_us[c] = 0.0;
            refreshed[c] = 0;
            age_us[c] = 0.0;
        end
        for (int k = 0; k < 16; k++) spare_shift[k] = 0.0;
        for (int k = 0; k < 15; k++) begin
            thermo_share[k] = 1.0;
            thermo_conductance[k] = 0.0;
        end
        for (int b = 0; b < 6; b++) begin
            binary_share[b] = real'(1 << b) / 64.0;
            binary_conductance[b] = 0.0;
        end
        dump_share = 1.0 / 64.0;
        refresh_noise = 0.0;
        for (int e = 0; e < 7; e++)
            for (int n = 0; n < 2; n++) begin
                toggle_up[e][n] = 0.0;
                toggle_down[e][n] = 0.0;
                toggle_slope[e][n] = 0.0;
            end
        for (int n = 0; n < TAPS; n++) begin
            for (int s = 0; s < CELLS; s++)
                handover[s][n] = 0.0;
            kick[n] = 0.0;
            charge[n] = 0.0;
            gain[n] = 0.0;
        end
        for (int n = 0; n < 2; n++)
            boundary_step[n] = 0.0;
        seed = 1;
        calibrated_start = 1'b0;
        read_parameters();
        for (int c = 0; c < CELLS; c++)
            current[c] = calibrated_start ? cell_after[c] : cell_before[c];
        thermo_state = '0;
        binary_state = '0;
        select_state = 17'h1_0000;
        hold_state = '0;
        last_edge = 0;
        output_volt = 0.0;
        IOUT = 0.0;
    end

    task automatic read_parameters();
        string path, name;
        int file, index, tap, count;
        real value;
        if (!$value$plusargs("model_params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("csdac_model: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %f\n", name, index, tap, value);
            if (count == -1)
                break;
            if (count != 4) begin
                $display("csdac_model: unreadable line in %s", path);
                $fatal(1);
            end
            if (name == "cell_after")
                cell_after[index] = value;
            else if (name == "cell_before")
                cell_before[index] = value;
            else if (name == "spare_shift")
                spare_shift[index] = value;
            else if (name == "droop_per_us")
                droop_per_us[index] = value;
            else if (name == "thermo_share")
                thermo_share[index] = value;
            else if (name == "thermo_conductance")
                thermo_conductance[index] = value;
            else if (name == "binary_share")
                binary_share[index] = value;
            else if (name == "binary_conductance")
                binary_conductance[index] = value;
            else if (name == "dump_share")
                dump_share = value;
            else if (name == "refresh_noise")
                refresh_noise = value;
            else if (name == "toggle_up")
                toggle_up[index][tap] = value;
            else if (name == "toggle_down")
                toggle_down[index][tap] = value;
            else if (name == "toggle_slope")
                toggle_slope[index][tap] = value;
            else if (name == "handover")
                handover[index][tap] = value;
            else if (name == "kick")
                kick[tap] = value;
            else if (name == "boundary_step")
                boundary_step[tap] = value;
            else if (name == "seed")
                seed = int'(value);
            else if (name == "calibrated_start")
                calibrated_start = value != 0.0;
            else begin
                $display("csdac_model: unknown parameter %s in %s", name, path);
                $fatal(1);
            end
        end
        $fclose(file);
    endtask

    // position service
    assign CELL_AT = ~SEL[15:0];
    assign SPARE_AT = SEL[15:0];
    assign SPARE_CAL = SEL[SPARE];

    function automatic real side(logic on);
        return on ? 1.0 : -1.0;
    endfunction

    // net share of a position's current on OUTP less that on OUTN; position 15 feeds the splitter
    function automatic real weight(int k);
        real share;
        if (k < 15)
            return side(T[k]);
        share = -dump_share;
        for (int b = 0; b < 6; b++)
            share += binary_share[b] * side(B[b]);
        return share;
    endfunction

    // current into one side of 50 ohm from elements whose currents fall by g per volt there
    function automatic real loaded(real sum, real weighted);
        real volt_per_lsb = LOAD_OHM * LSB_AMPERE;
        return sum / (1.0 + volt_per_lsb * weighted);
    endfunction

    // a refreshed cell takes its trimmed current, plus the noise of its loop
    function automatic real trimmed(int c);
        real noise = 0.0;
        if (refresh_noise != 0.0)
            noise = refresh_noise * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
        return cell_after[c] + noise;
    endfunction

    always @(posedge CLK) begin
        real elapsed_us, served, head, sum_p, sum_n, weighted_p, weighted_n, element;
        real static_out, dynamic_out;
        logic [16:0] moved;
        int entered;

        // the sequencer's outputs move just after this edge, and act on this period
        #0.1;
        elapsed_us = (last_edge == 0) ? 0.0 : ($realtime - last_edge) * 1.0e-3;
        last_edge = $realtime;

        // refresh and droop of the held cells
        for (int c = 0; c < CELLS; c++) begin
            if (hold_state[c] && !HOLD[c]) begin
                current[c] = trimmed(c);
                age_us[c] = 0.0;
                refreshed[c] = 1;
            end else if (!HOLD[c]) begin
                current[c] += droop_per_us[c] * elapsed_us;
                age_us[c] += elapsed_us;
            end
        end

        // a slot boundary moves the spare and up to two cells, each moved position with the charge
        // of the slot entered on its own side
        for (int n = 0; n < TAPS - 1; n++) begin
            charge[n] = charge[n + 1];
            gain[n] = gain[n + 1];
        end
        charge[TAPS - 1] = 0.0;
        gain[TAPS - 1] = 0.0;
        moved = SEL ^ select_state;
        if (moved != '0) begin
            entered = 0;
            for (int s = 0; s < CELLS; s++)
                if (SEL[s])
                    entered = s;
            for (int n = 0; n < TAPS; n++) begin
                gain[n] += kick[n];
                for (int k = 0; k < 16; k++)
                    if (moved[k])
                        charge[n] += handover[entered][n] * weight(k);
            end
        end

        // switching charge of every element that changes side, this period and the next
        for (int k = 0; k < 15; k++)
            if (T[k] != thermo_state[k])
                for (int n = 0; n < 2; n++)
                    charge[n] += (T[k] ? toggle_up[0][n] : toggle_down[0][n]) + toggle_slope[0][n] * output_volt;
        for (int b = 0; b < 6; b++)
            if (B[b] != binary_state[b])
                for (int n = 0; n < 2; n++)
                    charge[n] += (B[b] ? toggle_up[b + 1][n] : toggle_down[b + 1][n])
                                 + toggle_slope[b + 1][n] * output_volt;

        // settled output of the served positions into their loads
        sum_p = 0.0;
        sum_n = 0.0;
        weighted_p = 0.0;
        weighted_n = 0.0;
        for (int k = 0; k < 15; k++) begin
            served = SEL[k] ? current[SPARE] + spare_shift[k] : current[k];
            element = served * thermo_share[k];
            if (T[k]) begin
                sum_p += element;
                weighted_p += element * thermo_conductance[k];
            end else begin
                sum_n += element;
                weighted_n += element * thermo_conductance[k];
            end
        end
        head = SEL[15] ? current[SPARE] + spare_shift[15] : current[15];
        for (int b = 0; b < 6; b++) begin
            element = head * binary_share[b];
            if (B[b]) begin
                sum_p += element;
                weighted_p += element * binary_conductance[b];
            end else begin
                sum_n += element;
                weighted_n += element * binary_conductance[b];
            end
        end
        sum_n += head * dump_share;
        static_out = loaded(sum_p, weighted_p) - loaded(sum_n, weighted_n);

        // a code step on a boundary's edge changes the handover with the output's move
        if (moved != '0)
            for (int n = 0; n < 2; n++)
                charge[n] += boundary_step[n] * (static_out - output_volt / (LSB_AMPERE * LOAD_OHM));
        dynamic_out = charge[0] + gain[0] * static_out;

        IOUT <= static_out + dynamic_out;
        output_volt = static_out * LSB_AMPERE * LOAD_OHM;
        thermo_state = T;
        binary_state = B;
        select_state = SEL;
        hold_state = HOLD;
    end

endmodule
