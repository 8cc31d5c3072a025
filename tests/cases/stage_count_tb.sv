`timescale 1ns / 1ps

module stage_count_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic [3:2] stage_on;
    logic [3:1] sel_up;
    logic [3:2] sel_dn;
    logic [3:2] pump_on_a;
    logic [3:2] pump_on_b;
    logic [3:2] pump_by_a;
    logic [3:2] pump_by_b;
    integer     failures = 0;

    stage_count dut (.*);

    always #125 clk = ~clk;

    function automatic integer count();
        return 1 + stage_on[2] + stage_on[3];
    endfunction

    task automatic expect_count(input integer want, input string what);
        if (count() !== want || ^{stage_on, sel_up, sel_dn} === 1'bx) begin
            $display("FAIL %s: count %0d, want %0d (stage_on %b sel_up %b sel_dn %b) at %0t",
                     what, count(), want, stage_on, sel_up, sel_dn, $time);
            failures = failures + 1;
        end
    endtask

    // edges after a mid-cycle event until the count moves
    task automatic edges_to_change(input integer want, output integer edges);
        integer start;
        start = count();
        edges = 0;
        while (count() == start && edges < 40) begin
            @(posedge clk);
            #5;
            edges = edges + 1;
        end
        if (count() != want) begin
            $display("FAIL count went to %0d, want %0d at %0t", count(), want, $time);
            failures = failures + 1;
        end
    endtask

    task automatic mid_cycle();
        @(posedge clk);
        #100;
    endtask

    task automatic idle(input integer cycles);
        repeat (cycles) @(posedge clk);
        #100;
    endtask

    // selects follow the count
    always @(negedge clk) begin
        if (rst_n && (sel_up !== (3'b001 << (count() - 1)) || sel_dn !== {count() == 3, count() == 2})) begin
            $display("FAIL selects %b %b at count %0d at %0t", sel_up, sel_dn, count(), $time);
            failures = failures + 1;
        end
    end

    // pump phases follow the clock for active stages and for bypasses
    always @(negedge clk or posedge clk) begin
        #20;
        if (pump_on_a !== (stage_on & {2{clk}}) || pump_on_b !== (stage_on & {2{~clk}})
            || pump_by_a !== (~stage_on & {2{clk}}) || pump_by_b !== (~stage_on & {2{~clk}})) begin
            $display("FAIL pump phases %b %b %b %b at count %0d, clk %b at %0t",
                     pump_on_a, pump_on_b, pump_by_a, pump_by_b, count(), clk, $time);
            failures = failures + 1;
        end
    end

    integer edges;

    initial begin
        // reset from time zero, before any clock edge
        rst_n = 1'b0;
        #10 expect_count(3, "reset before the first clock edge");
        if (sel_up !== 3'b100 || sel_dn !== 2'b10) begin
            $display("FAIL reset selects %b %b", sel_up, sel_dn);
            failures = failures + 1;
        end
        idle(3);
        rst_n = 1'b1;
        idle(6);
        expect_count(3, "after reset");

        // four dn samples remove a stage, three do not
        mid_cycle();
        dn = 1'b1;
        edges_to_change(2, edges);
        if (edges != 6) begin
            $display("FAIL removal after %0d edges, want 6", edges);
            failures = failures + 1;
        end
        dn = 1'b0;
        idle(8);
        dn = 1'b1;
        idle(3);
        dn = 1'b0;
        idle(8);
        expect_count(2, "three dn samples");

        // a 40 ns up pulse between edges adds a stage
        mid_cycle();
        up = 1'b1;
        #40 up = 1'b0;
        edges_to_change(3, edges);
        if (edges != 3) begin
            $display("FAIL addition after %0d edges, want 3", edges);
            failures = failures + 1;
        end

        // up at count 3 changes nothing
        idle(6);
        up = 1'b1;
        idle(12);
        up = 1'b0;
        idle(4);
        expect_count(3, "up at count 3");

        // a held dn removes one stage every eight cycles down to count 1
        mid_cycle();
        dn = 1'b1;
        edges_to_change(2, edges);
        edges_to_change(1, edges);
        if (edges != 8) begin
            $display("FAIL second removal after %0d edges, want 8", edges);
            failures = failures + 1;
        end
        idle(20);
        expect_count(1, "dn at count 1");
        dn = 1'b0;
        idle(4);

        // a held up adds one stage every seven cycles
        mid_cycle();
        up = 1'b1;
        edges_to_change(2, edges);
        edges_to_change(3, edges);
        if (edges != 7) begin
            $display("FAIL second addition after %0d edges, want 7", edges);
            failures = failures + 1;
        end
        up = 1'b0;
        idle(8);

        // an up pulse inside the wait is dropped
        mid_cycle();
        dn = 1'b1;
        edges_to_change(2, edges);
        dn = 1'b0;
        #100 up = 1'b1;
        #40 up = 1'b0;
        idle(12);
        expect_count(2, "up pulse inside the wait");

        // reset in mid-run returns to count 3 at once
        mid_cycle();
        rst_n = 1'b0;
        #10 expect_count(3, "asynchronous reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
