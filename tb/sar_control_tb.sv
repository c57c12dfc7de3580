// sar_control testbench

`timescale 1ns/1ps

module sar_control_tb;

    // Clock with adjustable duty cycle
    realtime high_time = 10.0;
    realtime low_time  = 10.0;
    bit      clock_run = 1;
    logic    CLK = 1'b0;

    initial forever begin
        if (clock_run) begin
            #(low_time) CLK = 1'b1;
            #(high_time) CLK = 1'b0;
        end else begin
            #1;
        end
    end

    // Device and column
    `include "sar_control_hookup.svh"

    // Expected state, advanced at each rising edge
    typedef enum {RESET, IDLE, CONVERT, WRITE0, WRITE1} mode_t;

    mode_t       mode = RESET;
    int          cycle = 0;
    bit          exp_ready = 0;
    bit          exp_done = 0;
    logic [4:0]  exp_code = '0;
    logic [15:0] exp_rows = '0;
    logic [3:0]  exp_addr = '0;
    bit          exp_wdin = 0;
    bit          decision [3:7];
    logic [4:0]  planned_code;
    int          weight [16];

    int failures = 0;
    int checks = 0;
    int starts = 0;
    int writes = 0;
    int edges = 0;
    int seed = 20240611;

    initial foreach (weight[i]) weight[i] = 0;

    function automatic int dot(input logic [15:0] rows);
        int sum = 0;
        for (int i = 0; i < 16; i++)
            if (rows[i])
                sum += weight[i];
        return sum;
    endfunction

    // Code at typical: s itself, clipped to the 5-bit range
    function automatic logic [4:0] ideal_code(input int s);
        int value = s;
        if (value > 15)
            value = 15;
        if (value < -16)
            value = -16;
        return value[4:0];
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 30)
            $display("sar_control_tb: FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Plan the decisions of a conversion by monotonic switching, in quarter LSB
    // The sign decision sees a quarter LSB of offset, and the unequal bit-3 groups add half an LSB after it.
    task automatic plan_conversion(input logic [15:0] rows);
        int residue = 4 * dot(rows) + 1;
        for (int k = 3; k <= 7; k++) begin
            decision[k] = residue > 0;
            if (k == 3)
                residue += decision[k] ? -30 : 34;
            else if (k <= 6)
                residue += (decision[k] ? -4 : 4) * (1 << (6 - k));
        end
        planned_code = {~decision[3], decision[4], decision[5], decision[6], decision[7]};
        if (planned_code !== ideal_code(dot(rows)))
            fail($sformatf("SAR plan gives %b for s = %0d", planned_code, dot(rows)));
    endtask

    task automatic advance;
        bit accept_write;
        bit accept_start;
        accept_write = exp_ready && WE === 1'b1;
        accept_start = exp_ready && START === 1'b1 && WE !== 1'b1;
        if (accept_write) begin
            mode     = WRITE0;
            exp_addr = WADDR;
            exp_wdin = WDIN;
            weight[WADDR] = WDIN ? 1 : -1;
            writes++;
        end else if (accept_start) begin
            mode     = CONVERT;
            cycle    = 0;
            exp_rows = X;
            exp_done = 0;
            plan_conversion(X);
            starts++;
        end else begin
            case (mode)
                CONVERT: begin
                    if (cycle == 9) begin
                        mode = IDLE;
                    end else begin
                        cycle++;
                        if (cycle == 8) begin
                            exp_code = planned_code;
                            exp_done = 1;
                        end
                    end
                end
                WRITE0: mode = WRITE1;
                WRITE1: mode = IDLE;
                RESET:  mode = IDLE;
                default: ;
            endcase
        end
        exp_ready = (mode == CONVERT && cycle == 9) || mode == IDLE;
    endtask

    always @(posedge CLK) begin
        edges++;
        if (RST_N === 1'b1)
            advance();
    end

    always @(negedge RST_N) begin
        mode      = RESET;
        exp_ready = 0;
        exp_done  = 0;
        exp_code  = '0;
        #0.5 check();
    end

    // Compare every output with the schedule
    task automatic compare(input string name, input logic [15:0] actual, input logic [15:0] expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %h, expected %h (mode %s, cycle %0d, CLK %b)",
                           name, actual, expected, mode.name(), cycle, CLK));
    endtask

    task automatic check;
        logic [15:0] rwl = '0;
        logic [15:0] wwl = '0;
        logic [3:0]  dacp = '0;
        logic [3:0]  dacn = '0;
        logic        write = 0, pre_n = 0, wen = 0, sample = 1, cmp_clk = 0, dofs = 0;
        bit          high;
        int          switched;
        high = CLK === 1'b1;
        case (mode)
            CONVERT: begin
                if (cycle == 0 || (cycle == 1 && high))
                    rwl = exp_rows;
                pre_n   = (cycle == 0 && !high) || (cycle >= 1 && cycle <= 7);
                sample  = !(cycle >= 2 && cycle <= 7);
                dofs    = (cycle == 2 && !high) || (cycle >= 3 && cycle <= 7);
                cmp_clk = cycle >= 3 && cycle <= 7 && high;
                if (cycle <= 7) begin
                    switched = high ? cycle - 3 : cycle - 2;
                    for (int k = 3; k <= 6; k++)
                        if (k - 3 < switched) begin
                            if (decision[k])
                                dacp[6 - k] = 1'b1;
                            else
                                dacn[6 - k] = 1'b1;
                        end
                end
            end
            WRITE0: begin
                wwl[exp_addr] = 1'b1;
                write  = 1;
                wen    = 1;
                pre_n  = 1;
                sample = 0;
                compare("WDATA", WDATA, exp_wdin);
            end
            WRITE1: if (high) begin
                wen    = 1;
                pre_n  = 1;
                sample = 0;
                compare("WDATA", WDATA, exp_wdin);
            end
            default: ;
        endcase
        compare("RWL_EN", RWL_EN, rwl);
        compare("WWL_EN", WWL_EN, wwl);
        compare("WRITE", WRITE, write);
        compare("PRE_N", PRE_N, pre_n);
        compare("WEN", WEN, wen);
        compare("SAMPLE", SAMPLE, sample);
        compare("CMP_CLK", CMP_CLK, cmp_clk);
        compare("DACP", DACP, dacp);
        compare("DACN", DACN, dacn);
        compare("DOFS", DOFS, dofs);
        compare("CODE", CODE, exp_code);
        compare("DONE", DONE, exp_done);
        compare("READY", READY, exp_ready);
    endtask

    // Check just after and just before every clock edge
    always @(posedge CLK) begin
        #0.5 check();
        #(high_time - 1.0) check();
    end

    always @(negedge CLK) begin
        #0.5 check();
        #(low_time - 1.0) check();
    end

    // Stop a run that hangs
    always @(posedge CLK)
        if (edges > 20000) begin
            fail("edge limit reached");
            finish();
        end

    // Stimulus helpers
    task automatic next_drive;
        @(negedge CLK);
        #2;
    endtask

    task automatic wait_ready;
        next_drive();
        while (!exp_ready)
            next_drive();
    endtask

    task automatic write_weight(input int row, input bit value);
        wait_ready();
        WE    = 1;
        WADDR = row;
        WDIN  = value;
        next_drive();
        WE    = 0;
        WADDR = $random(seed);
        WDIN  = $random(seed);
    endtask

    task automatic convert(input logic [15:0] rows);
        wait_ready();
        START = 1;
        X     = rows;
        next_drive();
        START = 0;
        X     = $random(seed);
        wait_ready();
    endtask

    task automatic set_weights(input int plus_count);
        int row;
        for (int j = 0; j < 16; j++) begin
            row = (7 * j + 3) % 16;
            if (weight[row] != (j < plus_count ? 1 : -1))
                write_weight(row, j < plus_count);
        end
    endtask

    function automatic logic [15:0] random_rows;
        return $random(seed);
    endfunction

    task automatic expect_code(input int s, input logic [4:0] code);
        if (CODE !== code || DONE !== 1'b1)
            fail($sformatf("s = %0d gave CODE %b DONE %b, expected %b", s, CODE, DONE, code));
    endtask

    task automatic finish;
        failures += column.hazards;
        $display("sar_control_tb: %0d checks, %0d conversions, %0d writes, %0d model hazards",
                 checks, starts, writes, column.hazards);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Tests
    initial begin
        int s;
        int excluded;
        int start_count;
        int edge_mark;

        RST_N = 1'bx;
        START = 0;
        WE    = 0;
        WDIN  = 0;
        WADDR = '0;
        X     = '0;

        $display("sar_control_tb: reset and first READY");
        #0.1 RST_N = 0;
        repeat (3) next_drive();
        RST_N = 1;
        wait_ready();

        $display("sar_control_tb: 33 dot products with one write between values");
        set_weights(0);
        for (s = -16; s <= 16; s++) begin
            if (s % 2 == 0) begin
                set_weights((16 + s) / 2);
                convert(16'hFFFF);
            end else begin
                set_weights((15 + s) / 2);
                excluded = (7 * 15 + 3) % 16;
                convert(16'hFFFF & ~(16'h1 << excluded));
            end
            expect_code(s, ideal_code(s));
            case (s)
                -16: expect_code(s, 5'b10000);
                -1:  expect_code(s, 5'b11111);
                0:   expect_code(s, 5'b00000);
                1:   expect_code(s, 5'b00001);
                16:  expect_code(s, 5'b01111);
                default: ;
            endcase
        end

        $display("sar_control_tb: random weights and inputs");
        repeat (40) begin
            repeat ($unsigned($random(seed)) % 3)
                write_weight($unsigned($random(seed)) % 16, $random(seed));
            convert(random_rows());
        end

        $display("sar_control_tb: back-to-back conversions");
        wait_ready();
        start_count = starts;
        edge_mark   = edges;
        START = 1;
        while (starts < start_count + 4) begin
            X = random_rows();
            next_drive();
        end
        START = 0;
        wait_ready();
        if (edges - edge_mark > 41)
            fail($sformatf("four back-to-back conversions took %0d edges", edges - edge_mark));

        $display("sar_control_tb: WE and START refused during a conversion");
        wait_ready();
        START = 1;
        X     = random_rows();
        next_drive();
        START = 0;
        repeat (3) next_drive();
        START = 1;
        next_drive();
        START = 0;
        WE    = 1;
        WADDR = 4'd5;
        WDIN  = 1;
        start_count = starts;
        while (mode != WRITE0)
            next_drive();
        WE = 0;
        if (starts != start_count)
            fail("START was accepted during a conversion");
        wait_ready();

        $display("sar_control_tb: WE wins over START, START refused after a write");
        convert(random_rows());
        wait_ready();
        start_count = starts;
        START = 1;
        WE    = 1;
        WADDR = 4'd9;
        WDIN  = 0;
        X     = random_rows();
        next_drive();
        WE = 0;
        if (mode != WRITE0 || starts != start_count)
            fail("START taken with WE high");
        if (DONE !== 1'b1)
            fail("DONE fell on a refused START");
        edge_mark = edges;
        while (starts == start_count)
            next_drive();
        START = 0;
        if (edges - edge_mark != 3)
            fail($sformatf("START accepted %0d edges after W0, expected 3", edges - edge_mark));
        wait_ready();

        $display("sar_control_tb: short and long clock high time");
        high_time = 7.0;
        low_time  = 13.0;
        repeat (4) begin
            write_weight($unsigned($random(seed)) % 16, $random(seed));
            convert(random_rows());
        end
        high_time = 13.0;
        low_time  = 7.0;
        repeat (4) begin
            write_weight($unsigned($random(seed)) % 16, $random(seed));
            convert(random_rows());
        end
        high_time = 10.0;
        low_time  = 10.0;

        $display("sar_control_tb: clock stopped in idle");
        wait_ready();
        clock_run = 0;
        #300;
        clock_run = 1;
        convert(random_rows());

        $display("sar_control_tb: asynchronous reset during a conversion");
        wait_ready();
        START = 1;
        X     = 16'hFFFF;
        next_drive();
        START = 0;
        while (!(mode == CONVERT && cycle == 4))
            next_drive();
        #4 RST_N = 0;
        repeat (2) next_drive();
        #3 RST_N = 1;
        wait_ready();
        convert(random_rows());

        $display("sar_control_tb: asynchronous reset during a write");
        wait_ready();
        WE    = 1;
        WADDR = 4'd2;
        WDIN  = 1;
        next_drive();
        WE = 0;
        #5 RST_N = 0;
        next_drive();
        RST_N = 1;
        convert(random_rows());

        repeat (3) next_drive();
        finish();
    end

endmodule
