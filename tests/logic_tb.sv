`timescale 1ns / 1ps

// csdac_logic from reset, its outputs printed 1.25 ns after every rising edge
module logic_tb;

    parameter int CLOCKS = 360;

    logic clock = 1'b1, reset_n = 1'b0;
    logic [9:0] data = '0;
    logic [14:0] thermo;
    logic [5:0] binary;
    logic [16:0] select, hold;

    csdac_logic dut (.CLK(clock), .RST_N(reset_n), .D(data), .T(thermo), .B(binary), .SEL(select), .HOLD(hold));

    function automatic logic [9:0] code(int clock_index);
        return 10'((clock_index * 37 + 5) % 1024);
    endfunction

    // rising edge n at 21 + 5n ns, falling edges 2.5 ns before, reset released before clock -1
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
        #21.5;
        for (int n = 0; n < CLOCKS; n++) begin
            data = code(n);
            #5;
        end
    end

    initial begin
        #22.25;
        for (int n = 0; n < CLOCKS; n++) begin
            $display("sample %0d %b %b %b %b", n, thermo, binary, select, hold);
            #5;
        end
        $finish;
    end

endmodule
