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
    logic       start_mark;
    logic       start_seen;
    logic [3:0] control;

    // ---------------------------------------------------------------- frame start
    // Nothing that the capture reads may change on the rising edge of csn. The
    // restart is therefore a mark set on the falling edge and taken over by the
    // first sclk edge, since a counter cleared by csn high would race the capture.
    always_ff @(negedge csn or negedge rst_n)
        if (!rst_n) start_mark <= 1'b0;
        else        start_mark <= ~start_seen;

    // ---------------------------------------------------------------- shift and count
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            shift      <= '0;
            count      <= '0;
            start_seen <= 1'b0;
        end else if (!csn) begin
            shift      <= {shift[6:0], sdi};
            start_seen <= start_mark;
            if (start_seen != start_mark) count <= 4'd1;
            else if (count != SATURATED)  count <= count + 4'd1;
        end

    // ---------------------------------------------------------------- load
    wire frame_good = start_seen == start_mark && count == FRAME && shift[7:4] == KEY;

    always_ff @(posedge csn or negedge rst_n)
        if (!rst_n)          control <= '0;
        else if (frame_good) control <= shift[3:0];

    assign tin_sel = control[0];
    assign gain2   = control[1];
    assign atb_sel = control[3:2];

endmodule
