`timescale 1ns / 1ps

module stage_count (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       up,
    input  logic       dn,
    output logic [3:2] stage_on,
    output logic [3:1] sel_up,
    output logic [3:2] sel_dn,
    output logic [3:2] pump_on_a,
    output logic [3:2] pump_on_b,
    output logic [3:2] pump_by_a,
    output logic [3:2] pump_by_b
);

    logic       up_latch;
    logic [1:0] up_sync;
    logic [1:0] dn_sync;
    logic       waiting;
    logic [1:0] timer;
    logic       up_set;
    logic       up_flush;
    logic       up_hit;
    logic       dn_hit;
    logic       add;
    logic       remove;
    logic       wait_end;
    logic       reset;

    // reset goes through a net: under d_cosim rst_n is already low when the processes
    // start, and only the net's first update gives Icarus a reset edge at time zero
    assign reset = ~rst_n;

    // the latch is held set during reset so that it never starts unknown; at count 3
    // its first sample only clears it
    assign up_set = up | reset;

    // decisions
    assign up_hit   = ~waiting & up_sync[1];
    assign dn_hit   = ~waiting & dn_sync[1];
    assign add      = up_hit & ~stage_on[3];
    assign remove   = ~add & dn_hit & (timer == 2'd3) & stage_on[2];
    assign wait_end = waiting & (timer == 2'd3);
    assign up_flush = up_hit | wait_end;

    // up pulse catcher
    always_ff @(posedge clk or posedge up_set) begin
        if (up_set)
            up_latch <= 1'b1;
        else if (up_flush)
            up_latch <= 1'b0;
    end

    // synchronisers
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            up_sync <= 2'b00;
            dn_sync <= 2'b00;
        end else begin
            up_sync <= up_flush ? 2'b00 : {up_sync[0], up_latch};
            dn_sync <= {dn_sync[0], dn};
        end
    end

    // timer counts the wait after a change, and the run of dn samples otherwise
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            waiting <= 1'b0;
            timer   <= 2'd0;
        end else if (add | remove) begin
            waiting <= 1'b1;
            timer   <= 2'd0;
        end else if (waiting) begin
            waiting <= ~wait_end;
            timer   <= timer + 2'd1;
        end else if (dn_hit) begin
            if (timer != 2'd3)
                timer <= timer + 2'd1;
        end else begin
            timer <= 2'd0;
        end
    end

    // stage count, thermometer coded
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            stage_on <= 2'b11;
        else if (add)
            stage_on <= {stage_on[2], 1'b1};
        else if (remove)
            stage_on <= {1'b0, stage_on[3]};
    end

    assign sel_up = {stage_on[3], stage_on[2] & ~stage_on[3], ~stage_on[2]};
    assign sel_dn = {stage_on[3], stage_on[2] & ~stage_on[3]};

    // switch-driver pump phases: each driver is only a pump on its switch's source node,
    // so the clock is gated here, and a stopped clock stops every pump
    assign pump_on_a = stage_on & {2{clk}};
    assign pump_on_b = stage_on & {2{~clk}};
    assign pump_by_a = ~stage_on & {2{clk}};
    assign pump_by_b = ~stage_on & {2{~clk}};

endmodule
