// clkgen reset test

`timescale 1ns / 1ps

module clkgen_reset_tb;

    localparam realtime T_HALF = 26.042;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic auto = 1'bx, missing = 1'bx;
    wire ph1, ph2, hold, ready;

    clkgen dut (.clk(clk), .rst_n(rst_n), .auto(auto), .missing(missing),
                .ph1(ph1), .ph2(ph2), .hold(hold), .ready(ready));

    bit clk_on = 1'b0;
    always #(T_HALF) if (clk_on || clk) clk = ~clk;

    int unknown_outputs = 0;

    function automatic logic level(input int i);
        case (i)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic read_outputs(input string when, input logic a, input logic m);
        logic [3:0] out;
        out = {ph1, ph2, hold, ready};
        for (int b = 0; b < 4; b++)
            if (out[b] !== 1'b0 && out[b] !== 1'b1) unknown_outputs++;
        if ((^out) === 1'bx)
            $display("UNKNOWN %s, auto %b missing %b: ph1 %b ph2 %b hold %b ready %b", when, a, m, ph1, ph2, hold, ready);
    endtask

    function automatic logic known(input logic value, input logic default_level);
        return value === 1'b0 || value === 1'b1 ? value : default_level;
    endfunction

    initial begin
        // reset with no clock: the asynchronous clear alone
        #10 rst_n = 1'b0;
        #1 read_outputs("reset before any clk edge", auto, missing);
        auto = 1'b1;
        missing = 1'b0;
        clk_on = 1'b1;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);

        for (int a = 0; a < 4; a++)
            for (int m = 0; m < 4; m++) begin
                logic va, vm;
                va = level(a);
                vm = level(m);
                @(negedge clk) #5;
                rst_n = 1'b0;
                auto = va;
                missing = vm;
                repeat (3) @(negedge clk);
                read_outputs("in reset", va, vm);
                repeat (5) @(negedge clk);
                auto = known(va, 1'b1);
                missing = known(vm, 1'b0);
                @(negedge clk) #5;
                rst_n = 1'b1;
                #1 read_outputs("at the release", va, vm);
                repeat (8) @(negedge clk);
                read_outputs("8 clocks after the release", va, vm);
                $display("auto %b, missing %b in reset: ph1 %b ph2 %b hold %b ready %b after it", va, vm, ph1, ph2, hold, ready);
                // back to a running state for the next case
                auto = 1'b1;
                missing = 1'b0;
                repeat (12) @(negedge clk);
            end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
