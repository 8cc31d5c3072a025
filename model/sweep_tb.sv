`timescale 1ns / 1ps

module sweep_tb;

    localparam real FIRST_DBM    = -20.0;
    localparam real STEP_DB      = 0.1;
    localparam int  LEVELS       = 171;
    localparam real CYCLE_NS     = 250.0;
    localparam int  QUIET_CYCLES = 16;
    localparam real LIMIT_NS     = 400.0e3;
    localparam real SETTLED      = 1.0e-3;

    real        pin_dbm = FIRST_DBM;
    logic       powered = 1'b1;
    real        vout;
    logic [3:2] stage_on;
    realtime    last_event = 0.0;

    harvester_model model (.pin_dbm, .powered, .vout, .stage_on);

    always @(stage_on or model.up or model.dn or model.rst_n)
        last_event = $realtime;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // a level is settled once the loop has been still for 16 cycles and the output is within
    // 0.1% of its target or held by the shunts; one that never settles is reported as such
    task automatic hold(input string direction);
        realtime start;
        bit      settled;
        start   = $realtime;
        settled = 1'b0;
        while (!settled && $realtime - start < LIMIT_NS) begin
            #(CYCLE_NS);
            settled = $realtime - start >= QUIET_CYCLES * CYCLE_NS
                      && $realtime - last_event >= QUIET_CYCLES * CYCLE_NS
                      && (model.held || magnitude(model.target - vout) <= SETTLED * model.target);
        end
        $display("level %s %.3f %0d %.6f %0d %.3f", direction, pin_dbm, 1 + stage_on[2] + stage_on[3],
                 vout, settled, ($realtime - start) / 1.0e3);
    endtask

    initial begin
        // up from reset, then down
        for (int k = 0; k < LEVELS; k++) begin
            pin_dbm = FIRST_DBM + k * STEP_DB;
            hold("up");
        end
        for (int k = LEVELS - 1; k >= 0; k--) begin
            pin_dbm = FIRST_DBM + k * STEP_DB;
            hold("down");
        end

        // -12 dbm from rest: output discharged, reset released 2 us after power returns
        powered = 1'b0;
        pin_dbm = -12.0;
        #1000;
        powered = 1'b1;
        hold("rest");

        $display("done");
        $finish(0);
    end

endmodule
