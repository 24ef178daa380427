// rv_dwa: data-weighted averaging over the 14 unit elements of the Ramvox DAC (doc/design.md, "The logic").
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
