//=============================================================================
// rr_ctrl.sv   enable, wake-up and power-good sequencing
//=============================================================================

module rr_ctrl (
    input  logic por_n,
    input  logic en,
    input  logic clk,
    input  logic ok,
    input  logic pgr,
    output logic run,
    output logic mon,
    output logic act,
    output logic pg,
    output logic rdy
);

    logic [1:0] count;
    logic [1:0] count_next;
    logic       ready;
    logic       ready_next;
    logic       ready_late;
    logic       ready_mid;

    //--- run -----------------------------------------------------------------
    assign run = en & por_n;

    //--- act -----------------------------------------------------------------
    // No clk edge is awaited. The bias raises ok only once the comparators'
    // mirrors have settled, and each comparator holds its output low until
    // act, so act may follow ok at once. ok falling in a brown-out clears act,
    // and the gates return to storage.
    assign act = run & ok;

    //--- wake-up counter -----------------------------------------------------
    // Storage sags below the monitor's threshold in power-down, so pg follows
    // the monitor only from the fourth clk edge after act. The count stops
    // at 3, and ready is set at the edge that finds it there.
    assign count_next = {count[1] | count[0], count[1] | ~count[0]};
    assign ready_next = ready | (count[1] & count[0]);

    // Kit flip-flops, whose reset is a level. An always_ff on negedge act
    // would miss a reset that holds act low from time zero and leave the RTL
    // unknown until the first power-down; the silicon has no such state.
    sky130_fd_sc_hd__dfrtp_1 count_low  (.CLK(clk), .D(count_next[0]), .RESET_B(act), .Q(count[0]));
    sky130_fd_sc_hd__dfrtp_1 count_high (.CLK(clk), .D(count_next[1]), .RESET_B(act), .Q(count[1]));
    sky130_fd_sc_hd__dfrtp_1 ready_flop (.CLK(clk), .D(ready_next),    .RESET_B(act), .Q(ready));

    //--- power-good latch ----------------------------------------------------
    // A kit latch with its own reset, so that POR clears pg directly and not
    // through the gate's logic, where por_n rising could race the gate closing.
    sky130_fd_sc_hd__dlrtp_1 pg_latch (.D(pgr), .GATE(ready), .RESET_B(por_n), .Q(pg));

    //--- ready pin -----------------------------------------------------------
    // The MCU reads rdy from its own switched rail. Gated by pg, rdy falls
    // when a dropout opens the switch, so it never feeds a dead rail through
    // an input clamp.
    assign rdy = ready & pg;

    //--- monitor enable ------------------------------------------------------
    // ready falls after run, and the latch closes on ready, so mon must outlast
    // it. Two kit delay cells hold the monitor and its bias on until the latch
    // has closed; otherwise pgr falling first would be captured.
    sky130_fd_sc_hd__dlygate4sd3_1 delay_first  (.A(ready),     .X(ready_mid));
    sky130_fd_sc_hd__dlygate4sd3_1 delay_second (.A(ready_mid), .X(ready_late));

    assign mon = run | ready_late;

endmodule
