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
    logic   sequence_done = 1'b0;
    logic   power_on_done = 1'b0;

    rr_ctrl dut (.por_n(por_n), .en(en), .clk(clk), .ok(ok), .pgr(pgr),
                 .run(run), .mon(mon), .act(act), .pg(pg), .rdy(rdy));

    // The monitor reports the storage level only while mon holds it on.
    assign #2 pgr = mon & pgr_level;

    task automatic check(input logic got, input logic want, input string what);
        if (got !== want) begin
            $display("FAIL %0t: %s is %b, expected %b", $time, what, got, want);
            failures++;
        end
    endtask

    task automatic known(input logic value, input string what);
        if (value !== 1'b0 && value !== 1'b1) begin
            $display("UNKNOWN %0t: %s is %b after reset", $time, what, value);
            unknown++;
        end
    endtask

    task automatic edge_clk();
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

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

        sequence_done = 1'b1;
    end

    //=========================================================================
    // power-on from time zero
    //=========================================================================
    // por_n and en are low before time zero, so no input has an edge when the
    // run starts and the outputs must come out of the reset level alone. clk
    // runs at 100 kHz only while run is high, as rr_clkin gates it.

    logic on_por_n  = 1'b0;
    logic on_en     = 1'b0;
    logic on_bias   = 1'b1;
    logic on_level  = 1'b1;
    logic on_tick   = 1'b0;
    logic on_clk, on_ok, on_pgr;
    logic on_run, on_mon, on_act, on_pg, on_rdy;

    rr_ctrl power_on (.por_n(on_por_n), .en(on_en), .clk(on_clk), .ok(on_ok), .pgr(on_pgr),
                      .run(on_run), .mon(on_mon), .act(on_act), .pg(on_pg), .rdy(on_rdy));

    // Bias ready 3 us after mon, monitor on storage, clk rising at 2.5 + 10k us
    assign #3000 on_ok  = on_mon & on_bias;
    assign #2    on_pgr = on_mon & on_level;
    assign       on_clk = on_tick & on_run;

    initial begin
        #2500 on_tick = 1'b1;
        forever #5000 on_tick = ~on_tick;
    end

    //--- unknown outputs ---------------------------------------------------------
    // Sampled every 100 ns, each output counted once each time it turns unknown.
    logic [4:0] on_was_unknown = 5'b0;

    task automatic watch(input int index, input logic value, input string what);
        if (value !== 1'b0 && value !== 1'b1) begin
            if (!on_was_unknown[index]) begin
                $display("UNKNOWN %0t: %s is %b after power-on", $time, what, value);
                unknown++;
            end
            on_was_unknown[index] = 1'b1;
        end else begin
            on_was_unknown[index] = 1'b0;
        end
    endtask

    initial begin
        #100;
        while (!power_on_done) begin
            watch(0, on_run, "run"); watch(1, on_mon, "mon"); watch(2, on_act, "act");
            watch(3, on_pg, "pg");   watch(4, on_rdy, "rdy");
            #100;
        end
    end

    task automatic expect_on(input logic want_run, want_mon, want_act, want_pg, want_rdy,
                             input string when);
        check(on_run, want_run, {"run ", when});
        check(on_mon, want_mon, {"mon ", when});
        check(on_act, want_act, {"act ", when});
        check(on_pg,  want_pg,  {"pg ",  when});
        check(on_rdy, want_rdy, {"rdy ", when});
    endtask

    initial begin : power_on_sequence
        //--- held in reset -------------------------------------------------------
        #1000  expect_on(0, 0, 0, 0, 0, "in power-on reset");
        #4000  on_por_n = 1'b1;
        #2000  expect_on(0, 0, 0, 0, 0, "after POR with en low");

        //--- cold start ----------------------------------------------------------
        #3000  on_en = 1'b1;
        #1000  expect_on(1, 1, 0, 0, 0, "before ok in the first cold start");
        #3000  expect_on(1, 1, 1, 0, 0, "at ok in the first cold start");
        #36000 expect_on(1, 1, 1, 0, 0, "after three clk edges");
        #5000  expect_on(1, 1, 1, 1, 1, "after the fourth clk edge");

        //--- power-down ----------------------------------------------------------
        #5000  on_en = 1'b0;
        #2000  on_level = 1'b0;
        #8000  expect_on(0, 0, 0, 1, 0, "in power-down");

        //--- wake-up -------------------------------------------------------------
        #10000 on_en = 1'b1;
        #7000  expect_on(1, 1, 1, 1, 0, "at ok after wake-up");
               on_level = 1'b1;
        #28000 expect_on(1, 1, 1, 1, 0, "three clk edges after wake-up");
        #10000 expect_on(1, 1, 1, 1, 1, "four clk edges after wake-up");

        //--- brown-out -----------------------------------------------------------
        #5000  on_bias = 1'b0;
        #5000  expect_on(1, 1, 0, 1, 0, "in a brown-out");
               on_bias = 1'b1;
        #45000 expect_on(1, 1, 1, 1, 1, "four clk edges after the brown-out");

        //--- storage lost ------------------------------------------------------------
        #5000  on_por_n = 1'b0;
        #10000 expect_on(0, 0, 0, 0, 0, "in a later POR");

        power_on_done = 1'b1;
    end

    //--- summary -------------------------------------------------------------------
    initial begin
        wait (sequence_done && power_on_done);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
