// Self-checking testbench for dwa (Verilator)

module dwa_tb;

    logic        clk;
    logic        rst_n = 1'b0;
    logic [14:0] raw = '0;
    logic [14:0] therm;
    logic [14:0] sel;
    logic        rst_int;

    dwa dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .raw     (raw),
        .therm   (therm),
        .sel     (sel),
        .rst_int (rst_int)
    );

    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    int          clock_count = 0;
    int          failures = 0;
    int          pointer = 0;
    int          uses [15];
    logic [31:0] seed = 32'h2545f491;

    // helpers
    function automatic int ones(input logic [14:0] code);
        int n = 0;
        for (int i = 0; i < 15; i++)
            n += int'(code[i]);
        return n;
    endfunction

    function automatic int runs(input logic [14:0] code);
        int n = 0;
        for (int i = 0; i < 15; i++)
            if (code[i] && !code[(i + 14) % 15])
                n++;
        return n;
    endfunction

    function automatic logic [14:0] thermometer(input int level);
        return 15'((32'd1 << level) - 1);
    endfunction

    // xorshift32, so the sequence is the same on every simulator
    function automatic int random_below(input int limit);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return int'(seed % 32'(limit));
    endfunction

    // random level, one code in eight with a bubble (a one above the edge or
    // a zero below it)
    function automatic logic [14:0] random_code();
        int          level = random_below(16);
        logic [14:0] code = thermometer(level);
        if (random_below(8) == 0) begin
            bit above = (level < 2) || (level <= 13 && random_below(2) == 1);
            if (above)
                code[level + 1] = 1'b1;
            else
                code[level - 2] = 1'b0;
        end
        return code;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("miss: %s at clock %0d (raw %h therm %h sel %h pointer %0d)",
                         what, clock_count, raw, therm, sel, pointer);
        end
    endtask

    // one clock: drive, let the edge pass, check against the model
    task automatic step(input bit reset, input logic [14:0] code);
        int n;
        rst_n = !reset;
        raw = code;
        @(posedge clk);
        #1;
        clock_count++;
        check(rst_int == !reset, "rst_int is rst_n of the same edge");

        if (reset) begin
            check(therm == '0 && sel == '0, "reset clears therm and sel");
            pointer = 0;
            return;
        end

        n = ones(code);
        check(therm == code, "therm equals the previous raw code");
        check(ones(sel) == ones(therm), "sel has as many ones as therm");
        check(runs(sel) <= 1, "sel is one run modulo 15");
        check(n == 0 || (sel[pointer] && (n == 15 || !sel[(pointer + 14) % 15])),
              "run starts at the model pointer");

        for (int i = 0; i < 15; i++)
            uses[i] += int'(sel[i]);
        pointer = (pointer + n) % 15;
    endtask

    task automatic clear_uses();
        for (int i = 0; i < 15; i++)
            uses[i] = 0;
    endtask

    task automatic check_balance(input string segment);
        int lowest = uses[0];
        int highest = uses[0];
        for (int i = 1; i < 15; i++) begin
            lowest = (uses[i] < lowest) ? uses[i] : lowest;
            highest = (uses[i] > highest) ? uses[i] : highest;
        end
        check(highest - lowest <= 1, {"units used equally often, ", segment});
    endtask

    localparam logic [14:0] BUBBLES [8] = '{
        15'b000000000000010, 15'b000000000001011, 15'b000000011011111,
        15'b000111111101111, 15'b010111111111111, 15'b111111111111110,
        15'b101010101010101, 15'b000000000010101
    };

    initial begin
        // power-up reset
        repeat (3) step(1'b1, '0);

        // every level up and down
        for (int level = 0; level <= 15; level++)
            step(1'b0, thermometer(level));
        for (int level = 15; level >= 0; level--)
            step(1'b0, thermometer(level));

        // bubbles
        foreach (BUBBLES[i])
            step(1'b0, BUBBLES[i]);

        // random codes
        clear_uses();
        repeat (1000) step(1'b0, random_code());
        check_balance("first random run");

        // reset in the middle of a run
        repeat (2) step(1'b1, random_code());

        clear_uses();
        repeat (3000) step(1'b0, random_code());
        check_balance("random run after reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
