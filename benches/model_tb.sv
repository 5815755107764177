`timescale 1ns / 1ps

// the sequencer and the model from reset, one output sample a clock
module model_tb;

    logic clock = 1'b1, reset_n = 1'b0;
    logic [9:0] data = '0;
    logic [14:0] thermo;
    logic [5:0] binary;
    logic [16:0] select, hold;
    logic [15:0] cell_at, spare_at;
    logic spare_cal;
    real out;

    int clocks, count, codes_file, out_file, code;
    string codes_path, out_path;

    csdac_logic logic_block (.CLK(clock), .RST_N(reset_n), .D(data), .T(thermo), .B(binary),
                             .SEL(select), .HOLD(hold));
    csdac_model dac (.CLK(clock), .T(thermo), .B(binary), .SEL(select), .HOLD(hold), .IOUT(out),
                     .CELL_AT(cell_at), .SPARE_AT(spare_at), .SPARE_CAL(spare_cal));

    // rising edge n at 21 + 5n ns, so slot 0 starts on edge 0
    initial begin
        #3.5;
        forever begin
            clock = 1'b0;
            #2.5 clock = 1'b1;
            #2.5;
        end
    end

    initial #11.1 reset_n = 1'b1;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("model_tb: +codes=FILE and +out=FILE are required");
            $fatal(1);
        end
        codes_file = $fopen(codes_path, "r");
        out_file = $fopen(out_path, "w");
        if (codes_file == 0 || out_file == 0) begin
            $display("model_tb: cannot open %s or %s", codes_path, out_path);
            $fatal(1);
        end
        if ($fscanf(codes_file, "%d\n", clocks) != 1 || clocks < 1) begin
            $display("model_tb: %s does not start with its clock count", codes_path);
            $fatal(1);
        end

        // code n is set 0.5 ns after edge n, and its sample is the period after edge n + 2
        #21.5;
        for (int n = 0; n < clocks + 3; n++) begin
            if (n < clocks) begin
                count = $fscanf(codes_file, "%d\n", code);
                if (count != 1 || code < 0 || code > 1023) begin
                    $display("model_tb: code %0d of %s is missing or out of range", n, codes_path);
                    $fatal(1);
                end
                data = 10'(code);
            end
            #4.45 $fdisplay(out_file, "%0d %.9e", n, out);
            #0.55;
        end
        $fclose(out_file);
        $finish;
    end

endmodule
