// Self-checking testbench of the mulvref trim register.
`timescale 1ns / 1ps

module tb_mulvref_trim;

    localparam int  CYCLES = 4000;
    localparam real PERIOD = 10.0;
    localparam int  REPORTED = 20;   // failures printed in full

    logic       clk = 1'b0;
    logic       rst_n;
    logic       we = 1'b0;
    logic [9:0] wdata = '0;
    logic [9:0] trim;

    mulvref_trim dut (
        .clk   (clk),
        .rst_n (rst_n),
        .we    (we),
        .wdata (wdata),
        .trim  (trim)
    );

    // MODEL AND TALLIES
    logic [9:0] expected;
    int         seed = 1729;
    int         passed = 0;
    int         failed = 0;
    int         reset_unknown = 0;
    realtime    cycle_start = 0.0;
    realtime    last_edge = -1.0;
    realtime    last_reset = -1.0;

    task automatic fail(input string what);
        failed++;
        if (failed <= REPORTED)
            $display("FAIL at %0.3f ns: %s (trim %b, model %b)", $realtime, what, trim, expected);
    endtask

    task automatic check(input string what);
        if (trim === expected)
            passed++;
        else
            fail(what);
    endtask

    // Every unknown bit seen while reset is asserted or just released is counted.
    task automatic check_reset(input string what);
        int unknown;
        unknown = $countbits(trim, 1'bx, 1'bz);
        reset_unknown += unknown;
        if (unknown == 0 && trim === 10'd0 && expected === 10'd0)
            passed++;
        else
            fail(what);
    endtask

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic logic [9:0] random_code();
        return 10'($unsigned($random(seed)));
    endfunction

    // OUTPUT CHANGES ONLY AT AN EDGE OR RESET
    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(trim) begin
        if ($realtime == last_edge || $realtime == last_reset)
            passed++;
        else
            fail("output moved away from a rising clock edge or reset");
    end

    // STIMULUS HELPERS
    function automatic realtime remaining(input realtime offset);
        return (cycle_start + offset > $realtime) ? cycle_start + offset - $realtime : 0.0;
    endfunction

    task automatic rise();
        cycle_start = $realtime;
        clk = 1'b1;
        if (rst_n === 1'b0)
            expected = '0;
        else if (we === 1'b1)
            expected = wdata;
    endtask

    task automatic assert_reset(input string what);
        rst_n = 1'b0;
        expected = '0;
        #0.1 check_reset(what);
    endtask

    // A write strobed at the next edge, with we dropped a nanosecond after it.
    task automatic write(input logic [9:0] code);
        rise();
        #(remaining(0.5)) check("after a rising edge");
        #(remaining(2.0));
        we = 1'b1;
        wdata = code;
        #(remaining(PERIOD / 2)) clk = 1'b0;
        #(remaining(PERIOD - 0.5)) check("before a rising edge");
        #(remaining(PERIOD)) rise();
        #(remaining(0.5)) check("after a write");
        #(remaining(1.0)) we = 1'b0;
        #(remaining(PERIOD / 2)) clk = 1'b0;
        #(remaining(PERIOD));
    endtask

    // One cycle of the random sequence, with inputs moved only between rising edges.
    task automatic random_cycle();
        realtime    first;
        realtime    second;
        int         action;
        logic [9:0] code;

        first = 1.0 + 0.5 * pick(7);
        second = PERIOD / 2 + 0.5 + 0.5 * pick(7);
        action = pick(20);
        code = random_code();

        rise();
        #(remaining(0.5)) check("after a rising edge");
        #(remaining(first));
        if (action < 7) begin                  // write
            we = 1'b1;
            wdata = code;
        end else if (action < 11) begin        // data without strobe
            we = 1'b0;
            wdata = code;
        end else if (action < 13) begin        // strobe with the data held
            we = 1'b1;
        end else if (action < 15) begin        // strobe that misses the edge
            we = 1'b1;
            wdata = code;
        end else if (action < 18) begin        // idle
            we = 1'b0;
        end else begin
            assert_reset("reset with the clock running");
        end
        #0.2 check("after an input change");

        #(remaining(PERIOD / 2)) clk = 1'b0;
        #(remaining(second));
        if (action >= 7 && action < 11) begin
            wdata = random_code();
        end else if (action >= 13 && action < 15) begin
            we = 1'b0;
        end else if (action >= 18) begin
            // A reset held over the next edge must also hold off a strobed write.
            if (pick(2) == 0) begin
                we = 1'b1;
                wdata = random_code();
            end else begin
                rst_n = 1'b1;
                #0.1 check_reset("after reset release");
            end
        end
        #0.2 check("after an input change");
        #(remaining(PERIOD - 0.5)) check("before a rising edge");
        #(remaining(PERIOD));

        if (rst_n === 1'b0) begin
            rise();
            #(remaining(0.5)) check_reset("rising edge under reset");
            #(remaining(1.0)) rst_n = 1'b1;
            #0.1 check_reset("after reset release");
            #(remaining(PERIOD / 2)) clk = 1'b0;
            #(remaining(PERIOD));
        end
    endtask

    // RESET TESTS
    task automatic reset_with_clock(input logic [9:0] code);
        write(code);
        check("code loaded before reset");

        rise();
        #(remaining(2.3)) assert_reset("reset with the clock running");
        we = 1'b1;
        wdata = ~code;
        #(remaining(PERIOD / 2)) clk = 1'b0;
        #(remaining(PERIOD));
        repeat (3) begin
            rise();
            #(remaining(0.5)) check_reset("rising edge under reset with a strobe");
            #(remaining(PERIOD / 2)) clk = 1'b0;
            #(remaining(PERIOD - 0.5)) check_reset("before a rising edge under reset");
            #(remaining(PERIOD));
        end

        rise();
        #(remaining(PERIOD / 2)) clk = 1'b0;
        #(remaining(7.3)) rst_n = 1'b1;
        #0.1 check_reset("after reset release with the clock running");
        #(remaining(PERIOD)) rise();
        #(remaining(0.5)) check("first write after reset");
        #(remaining(1.0)) we = 1'b0;
        #(remaining(PERIOD / 2)) clk = 1'b0;
        #(remaining(PERIOD));
    endtask

    task automatic reset_without_clock(input logic level, input logic [9:0] code);
        string held;
        held = level ? "clock held high" : "clock held low";
        write(code);
        check("code loaded before reset");

        if (level) begin
            rise();
            #0.5 check("clock stopped high");
        end
        #50 we = 1'b1;
        wdata = ~code;
        #20 check({"strobe with the ", held});

        assert_reset({"reset with the ", held});
        repeat (10) #20 check_reset({"reset with the ", held});
        rst_n = 1'b1;
        #0.1 check_reset({"release with the ", held});
        #50 check_reset({"released with the ", held});
        we = 1'b0;

        // Restart with a falling edge so the next cycle begins low.
        #10 clk = 1'b0;
        #(PERIOD / 2) check_reset("restart after reset without a clock");
        cycle_start = $realtime;
    endtask

    // SEQUENCE
    initial begin
        expected = 'x;

        // POWER-UP WITHOUT A CLOCK
        #1 assert_reset("power-up reset with the clock held low");
        #100 check_reset("power-up reset held");
        rst_n = 1'b1;
        #0.1 check_reset("power-up reset released");
        #20 check_reset("power-up idle");
        cycle_start = $realtime;

        // FIELD EXTREMES
        write({6'sd31, 4'sd7});
        write({-6'sd32, -4'sd8});
        write({6'sd31, -4'sd8});
        write({-6'sd32, 4'sd7});
        write(10'd0);

        reset_with_clock({6'sd31, 4'sd7});
        reset_with_clock(10'h3ff);
        reset_without_clock(1'b0, {-6'sd32, 4'sd7});
        reset_without_clock(1'b1, 10'h3ff);
        reset_without_clock(1'b0, 10'h155);
        reset_without_clock(1'b1, 10'h2aa);

        repeat (CYCLES) random_cycle();

        // REPORT
        $display("tb_failures = %0d", failed);
        $display("reset_unknown = %0d", reset_unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
