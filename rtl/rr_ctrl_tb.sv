//=============================================================================
// rr_ctrl_tb.sv   self-checking sequence and reset test of rr_ctrl
//=============================================================================

`timescale 1ns/1ps

module rr_ctrl_tb;

    logic por_n, en, clk, ok, pgr_level;
    logic run, mon, act, pg, rdy;
    logic pgr;
    integer failures = 0;
    integer unknown  = 0;

    rr_ctrl dut (.por_n(por_n), .en(en), .clk(clk), .ok(ok), .pgr(pgr),
                 .run(run), .mon(mon), .act(act), .pg(pg), .rdy(rdy));

    // The monitor reports the storage level only while mon holds it on.
    assign #2 pgr = mon & pgr_level;

    task automatic check(input logic got, input logic want, input string what);
        if (got !== want) begin
            $display("FAIL %0t ns: %s is %b, expected %b", $time, what, got, want);
            failures++;
        end
    endtask

    task automatic known(input logic value, input string what);
        if (value !== 1'b0 && value !== 1'b1) begin
            $display("UNKNOWN %0t ns: %s is %b after reset", $time, what, value);
            unknown++;
        end
    endtask

    task automatic edge_clk();
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    initial begin
        //--- reset with every other input unknown -----------------------------
        por_n = 1'b0; en = 1'bx; clk = 1'bx; ok = 1'bx; pgr_level = 1'bx;
        #100;
        known(run, "run"); known(mon, "mon"); known(act, "act");
        known(pg, "pg");   known(rdy, "rdy");
        check(pg, 1'b0, "pg in reset");
        check(run, 1'b0, "run in reset");

        //--- cold start ----------------------------------------------------------
        en = 1'b1; clk = 1'b0; ok = 1'b0; pgr_level = 1'b1;
        #100 por_n = 1'b1;
        #10  check(run, 1'b1, "run after POR");
        check(mon, 1'b1, "mon after POR");
        edge_clk();
        check(act, 1'b0, "act before ok");
        ok = 1'b1;
        #10 check(act, 1'b1, "act follows ok with no clk edge");
        repeat (3) edge_clk();
        check(rdy, 1'b0, "rdy after three edges");
        check(pg, 1'b0, "pg before rdy");
        edge_clk();
        check(rdy, 1'b1, "rdy at the fourth edge");
        #10 check(pg, 1'b1, "pg follows the monitor");

        //--- brown-out while active ----------------------------------------------
        ok = 1'b0;
        #10;
        check(act, 1'b0, "act cleared by ok with run high");
        check(rdy, 1'b0, "rdy cleared with act");
        check(run, 1'b1, "run stays through a brown-out");
        pgr_level = 1'b0;
        #10 check(pg, 1'b1, "pg held through a brown-out");
        repeat (2) edge_clk();
        check(act, 1'b0, "act stays low while ok is low");
        check(rdy, 1'b0, "rdy stays low while ok is low");
        check(pg, 1'b1, "pg held with storage low in a brown-out");
        pgr_level = 1'b1;
        ok = 1'b1;
        #10 check(act, 1'b1, "act back with ok");
        repeat (3) edge_clk();
        check(rdy, 1'b0, "rdy counts four edges again");
        edge_clk();
        check(rdy, 1'b1, "rdy after the brown-out");

        //--- power-down ----------------------------------------------------------
        en = 1'b0;
        #10;
        check(run, 1'b0, "run in power-down");
        check(act, 1'b0, "act in power-down");
        check(rdy, 1'b0, "rdy in power-down");
        check(mon, 1'b0, "mon in power-down");
        check(pg, 1'b1, "pg held in power-down");
        ok = 1'b0;
        pgr_level = 1'b0;
        repeat (2) edge_clk();
        check(pg, 1'b1, "pg held with storage low");

        //--- wake-up ------------------------------------------------------------
        en = 1'b1;
        #10 check(run, 1'b1, "run at wake-up");
        edge_clk();
        check(act, 1'b0, "act waits for ok at wake-up");
        ok = 1'b1;
        #10 check(act, 1'b1, "act at ok at wake-up");
        repeat (3) edge_clk();
        check(pg, 1'b1, "pg frozen until rdy");
        pgr_level = 1'b1;
        edge_clk();
        #10 check(pg, 1'b1, "pg after wake-up");

        //--- en pulse while active -----------------------------------------------
        // mon falls with run and rdy, so the bias drops ok within the pulse.
        en = 1'b0;
        #10;
        check(act, 1'b0, "act cleared by an en pulse");
        check(rdy, 1'b0, "rdy cleared by an en pulse");
        check(pg, 1'b1, "pg held through an en pulse");
        ok = 1'b0;
        #990 en = 1'b1;
        #10 check(act, 1'b0, "act waits for ok after an en pulse");
        check(pg, 1'b1, "pg frozen after an en pulse");
        ok = 1'b1;
        #10 check(act, 1'b1, "act at ok after an en pulse");
        repeat (3) edge_clk();
        check(rdy, 1'b0, "rdy counts four edges after an en pulse");
        edge_clk();
        check(rdy, 1'b1, "rdy after an en pulse");

        //--- monitor low once ready ----------------------------------------------
        pgr_level = 1'b0;
        #10 check(pg, 1'b0, "pg follows a low monitor once ready");
        check(rdy, 1'b0, "rdy falls with pg");
        check(act, 1'b1, "act stays with pg low");
        pgr_level = 1'b1;
        #10 check(pg, 1'b1, "pg back high");
        check(rdy, 1'b1, "rdy back with pg");

        //--- storage lost --------------------------------------------------------
        por_n = 1'b0;
        #10;
        check(pg, 1'b0, "pg reset by POR");
        check(run, 1'b0, "run reset by POR");
        check(act, 1'b0, "act reset by POR");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
