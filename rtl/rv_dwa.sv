// rv_dwa: data-weighted averaging (DWA) over 14 unit elements for the Ramvox 15-level DAC.
//
// On each rising edge of clk:
//   sel   <= a rotating thermometer of n ones, starting at element ptr and wrapping past element 13,
//   ptr   <= (ptr + n) mod 14,
// where n = code, clamped to 14 (code 15 is out of range: it acts as 14, all elements, and leaves the
// pointer where it is; it never wraps the pointer). Code 0 gives sel = 0, code 14 gives all 14 ones.
//
// Reset: rst is active high and SYNCHRONOUS. On a rising clk edge with rst high, ptr <= 0 and sel <= 0.
// The benches hold rst high for the first 4 clock periods (4 rising edges), so sel is 0 from the first
// edge at T/2 on; before that edge the flops hold their power-up value (0 in Verilator). A synchronous
// reset was chosen because the clock runs during reset in every bench and in the stage (F6), its release
// at 4T falls half a period before the next rising edge (no recovery/removal race), and it maps onto
// plain D flip-flops in sg13g2_stdcell.
//
// Timing in the stage (doc/design.md, F2): clk rises at the start of phi2; sel changes a clock-to-Q
// after that edge and is caught by each unit's latch, open only while P2E is high.
module rv_dwa (
    input  logic        clk,
    input  logic        rst,
    input  logic [3:0]  code,
    output logic [13:0] sel
);
    logic [3:0]  ptr;       // 0..13: the first element used by the next code
    logic [3:0]  n;         // code clamped to 0..14
    logic [4:0]  sum;       // ptr + n, 0..27
    logic [3:0]  ptr_next;
    logic [13:0] sel_next;

    // Clamp the out-of-range code 15 to 14.
    always_comb begin
        if (code > 4'd14) n = 4'd14;
        else              n = code;
    end

    // Pointer advance modulo 14 (sum <= 27, so one conditional subtraction is enough).
    always_comb begin
        sum = {1'b0, ptr} + {1'b0, n};
        if (sum >= 5'd14) ptr_next = 4'(sum - 5'd14);
        else              ptr_next = sum[3:0];
    end

    // Element i is selected when its distance from the pointer, going up and wrapping at 14, is below n.
    always_comb begin
        for (int i = 0; i < 14; i++) begin
            logic [4:0] d;
            if (5'(i) >= {1'b0, ptr}) d = 5'(i) - {1'b0, ptr};
            else                      d = 5'(i) + 5'd14 - {1'b0, ptr};
            sel_next[i] = (d < {1'b0, n});
        end
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            ptr <= 4'd0;
            sel <= 14'd0;
        end else begin
            ptr <= ptr_next;
            sel <= sel_next;
        end
    end
endmodule
