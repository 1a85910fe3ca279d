// Behavioural stand-in for the ccdc cell: done rises t0 + N*tr after a trigger that finds the cell idle.
`timescale 1ps/1fs

`ifndef CCDC_T0_PS
`define CCDC_T0_PS 1062.0
`endif
`ifndef CCDC_TR_PS
`define CCDC_TR_PS 493.0
`endif
// input bridge 1 ps, d_cosim 1 ps and half of the output ramp; the loop bench sets it from the ramp it uses
`ifndef CCDC_LAG_PS
`define CCDC_LAG_PS 22.0
`endif
`ifndef CCDC_WIDTH_PS
`define CCDC_WIDTH_PS 445.0
`endif

module ccdc_behav (
    input  trig,
    input  rst,
    input  c0,
    input  c1,
    input  c2,
    input  c3,
    input  c4,
    input  c5,
    output reg done,
    output reg overrun
);

    reg busy;
    reg [5:0] code;
    event start;

    initial begin
        done = 1'b0;
        overrun = 1'b0;
        busy = 1'b0;
        code = 6'd0;
    end

    // STANDBY
    always @(posedge rst) begin
        disable count;
        done = 1'b0;
        overrun = 1'b0;
        busy = 1'b0;
    end

    // TRIGGER
    always @(posedge trig) begin
        if (!rst) begin
            if (busy) begin
                overrun = 1'b1;
            end else begin
                overrun = 1'b0;
                code = {c5, c4, c3, c2, c1, c0};
                busy = 1'b1;
                -> start;
            end
        end
    end

    // COUNT AND DONE PULSE
    // Code 0 gives done at t0, one step before code 1, as the transistor cell does.
    always @(start) begin : count
        #(`CCDC_T0_PS + code * `CCDC_TR_PS - `CCDC_LAG_PS) done = 1'b1;
        #(`CCDC_WIDTH_PS) done = 1'b0;
        busy = 1'b0;
    end

endmodule
