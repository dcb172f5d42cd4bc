// Reset test for dwa with an unknown flash code (Icarus)

module dwa_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] raw = 'x;
    logic [14:0] therm;
    logic [14:0] sel;
    logic        rst_int;
    integer      unknowns = 0;

    dwa dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .raw     (raw),
        .therm   (therm),
        .sel     (sel),
        .rst_int (rst_int)
    );

    always #5 clk = ~clk;

    function automatic integer unknown_bits(input logic [30:0] value);
        integer n = 0;
        for (int i = 0; i < 31; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                n = n + 1;
        return n;
    endfunction

    initial begin
        // reset held with x on the code
        repeat (4) begin
            @(posedge clk);
            #1;
            unknowns = unknowns + unknown_bits({rst_int, therm, sel});
        end

        // released, so the pointer must be known from here on
        rst_n = 1'b1;
        for (int level = 0; level <= 15; level++) begin
            raw = 15'((32'd1 << level) - 1);
            @(posedge clk);
            #1;
            unknowns = unknowns + unknown_bits({rst_int, therm, sel});
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
