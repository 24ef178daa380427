// tb_rv_dwa_reset: Icarus reset test of rv_dwa; prints one line `failures = N` and ends with $fatal when N > 0.
`timescale 1ns / 1ps
module tb_rv_dwa_reset;
    localparam real HALF = 177.154;     // fs = 2.8224 MHz
    localparam int  MAX_SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic [3:0]  code = 4'd7;
    logic [13:0] sel;

    rv_dwa dut (.clk(clk), .rst(rst), .code(code), .sel(sel));

    // reference: pointer and expected selects, updated at each rising edge
    int          ptr_m = 0;
    logic [13:0] exp_sel;
    bit          seen_edge = 0;         // sel may be x only before the first rising edge
    bit          known_ptr = 0;         // the reference knows the pointer once an edge under reset has passed
    int          failures = 0;
    int          checks = 0;
    int          shown = 0;

    function automatic logic [13:0] rotate(int ptr, int n);
        logic [13:0] s = '0;
        for (int k = 0; k < n; k++) s[(ptr + k) % 14] = 1'b1;
        return s;
    endfunction

    task automatic fail(string what);
        failures++;
        if (shown < MAX_SHOWN) begin
            $display("tb_rv_dwa_reset: FAIL at %0.3f ns: %s (rst %0b, code %0d, sel %b, expected %b)",
                     $realtime, what, rst, code, sel, exp_sel);
            shown++;
        end
    endtask

    // every check: no x or z bit once an edge has passed; cleared after an edge under reset; the reference after that
    task automatic check(bit in_reset);
        checks++;
        if (!seen_edge) return;
        if ($isunknown(sel)) fail("unknown (x or z) output bit");
        else if (in_reset && sel !== 14'd0) fail("output bit not cleared under reset");
        else if (known_ptr && sel !== exp_sel) fail("selects differ from the reference after reset");
    endtask

    // one clock period: inputs change while clk is low, then the rising edge
    task automatic cycle(bit r, logic [3:0] c);
        int n;
        rst = r;
        code = c;
        #(HALF);
        clk = 1'b1;
        seen_edge = 1;
        if (r) begin
            ptr_m = 0;
            exp_sel = '0;
            known_ptr = 1;
        end else if (known_ptr) begin
            n = (c > 4'd14) ? 14 : int'(c);
            exp_sel = rotate(ptr_m, n);
            ptr_m = (ptr_m + n) % 14;
        end
        #1;
        check(r);               // just after the edge
        #(HALF - 2.0);
        check(r);               // just before clk falls
        clk = 1'b0;
        #1;
    endtask

    int seed = 12345;
    logic [3:0] c;

    initial begin
        // power-up: reset from time 0, four edges, codes running (15 among them)
        cycle(1, 4'd7);
        cycle(1, 4'd15);
        cycle(1, 4'd14);
        cycle(1, 4'd3);
        // codes that wrap the pointer, code 15 and code 0
        cycle(0, 4'd5);
        cycle(0, 4'd9);
        cycle(0, 4'd15);
        cycle(0, 4'd13);
        cycle(0, 4'd14);
        cycle(0, 4'd0);
        cycle(0, 4'd1);
        cycle(0, 4'd15);
        cycle(0, 4'd6);
        cycle(0, 4'd11);
        // mid-stream reset of three edges with codes running, released and running again
        cycle(1, 4'd12);
        cycle(1, 4'd15);
        cycle(1, 4'd9);
        cycle(0, 4'd4);
        cycle(0, 4'd13);
        cycle(0, 4'd15);
        // random codes 0..15, then a reset of one edge, then more
        for (int k = 0; k < 200; k++) begin
            c = 4'($unsigned($random(seed)) % 16);
            cycle(0, c);
        end
        cycle(1, 4'd15);
        for (int k = 0; k < 100; k++) begin
            c = 4'($unsigned($random(seed)) % 16);
            cycle(k == 50, c);
        end
        $display("tb_rv_dwa_reset: %0d checks, reset at power-up and three times mid-stream", checks);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "tb_rv_dwa_reset: %0d failures", failures);
        $finish;
    end
endmodule
