// Data weighted averaging pointer for the 15-unit feedback DAC.
// Every rising clock edge registers the flash code as therm, counts its ones
// (so a bubble still gives the right level) and selects that many units as one
// run starting at the pointer, wrapping from unit 14 to unit 0. The pointer then
// moves on by the same count, so every unit is used equally often over time.
// rst_int is rst_n registered on the same edge. It releases the integrator
// resets at the edge that registers the first code after reset, which the
// comparators decided with both integrators still at zero.

module dwa (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] raw,
    output logic [14:0] therm,
    output logic [14:0] sel,
    output logic        rst_int
);

    logic [3:0]  count;
    logic [3:0]  pointer;
    logic [14:0] run;
    logic [29:0] rotated;
    logic [4:0]  sum;

    // ones count
    always_comb begin
        count = '0;
        for (int i = 0; i < 15; i++)
            count = count + {3'b000, raw[i]};
    end

    // run of count units from the pointer, folded back modulo 15
    assign run     = 15'((16'd1 << count) - 16'd1);
    assign rotated = {15'd0, run} << pointer;

    // next pointer
    assign sum = {1'b0, pointer} + {1'b0, count};

    always_ff @(posedge clk)
        rst_int <= rst_n;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            therm   <= '0;
            sel     <= '0;
            pointer <= '0;
        end else begin
            therm   <= raw;
            sel     <= rotated[14:0] | rotated[29:15];
            pointer <= (sum >= 5'd15) ? 4'(sum - 5'd15) : sum[3:0];
        end
    end

endmodule
