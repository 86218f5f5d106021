// ------------------------------------------------------------------------
// forvel_ctl.sv   serial port and test-mode control register
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module forvel_ctl (
    input  wire       sclk,
    input  wire       sdi,
    input  wire       csn,
    input  wire       rst_n,
    output wire       tin_sel,
    output wire       gain2,
    output wire [1:0] atb_sel
);

    localparam logic [3:0] KEY       = 4'b1010;
    localparam logic [3:0] FRAME     = 4'd8;
    localparam logic [3:0] SATURATED = 4'd9;

    logic [7:0] shift;
    logic [3:0] count;
    logic       intact;
    logic [3:0] control;

    // ---------------------------------------------------------------- shift and count
    // csn high clears the count asynchronously, so every frame counts from
    // zero whatever state the counter powered up in. The load on the rising
    // edge of csn still reads the old count, because the clear-to-Q delay of
    // the counter is a hold path into the register and is timed as one.
    always_ff @(posedge sclk or posedge csn)
        if (csn)                     count <= '0;
        else if (count != SATURATED) count <= count + 4'd1;

    always_ff @(posedge sclk)
        if (!csn) shift <= {shift[6:0], sdi};

    // ---------------------------------------------------------------- frame start
    // Set when csn falls and cleared by rst_n, so a frame that a reset cuts
    // can't load even if eight good bits follow in the same csn-low window.
    always_ff @(negedge csn or negedge rst_n)
        if (!rst_n) intact <= 1'b0;
        else        intact <= 1'b1;

    // ---------------------------------------------------------------- load
    wire frame_good = intact && count == FRAME && shift[7:4] == KEY;

    always_ff @(posedge csn or negedge rst_n)
        if (!rst_n)          control <= '0;
        else if (frame_good) control <= shift[3:0];

    assign tin_sel = control[0];
    assign gain2   = control[1];
    assign atb_sel = control[3:2];

endmodule
