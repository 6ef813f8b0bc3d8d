// Reset test of twill_cfg: no output may be unknown or floating once RSTN is low, before any clock edge
`timescale 1ns / 1ps

module twill_cfg_reset_tb;

    logic rstn = 1'b1;
    logic sclk = 1'b0;

    localparam int OUTPUTS = 16;

    // one register idle, one with its frame open and SDI unknown; bit 15 is SDO, 14:12 TAP, 11:0 P3..P0
    logic [OUTPUTS-1:0] idle_outputs, open_outputs;

    twill_cfg idle (.sclk, .sdi(1'b0), .csn(1'b1), .rstn, .sdo(idle_outputs[15]), .tap(idle_outputs[14:12]),
                    .p0(idle_outputs[2:0]), .p1(idle_outputs[5:3]), .p2(idle_outputs[8:6]), .p3(idle_outputs[11:9]));
    twill_cfg open (.sclk, .sdi(1'bx), .csn(1'b0), .rstn, .sdo(open_outputs[15]), .tap(open_outputs[14:12]),
                    .p0(open_outputs[2:0]), .p1(open_outputs[5:3]), .p2(open_outputs[8:6]), .p3(open_outputs[11:9]));

    int unknown = 0;
    int checked = 0;

    task automatic count_unknown(input logic [OUTPUTS-1:0] outputs, input string what);
        for (int i = 0; i < OUTPUTS; i++) begin
            checked++;
            if ($isunknown(outputs[i])) begin
                unknown++;
                $display("UNKNOWN at %0.1f ns: %s output bit %0d is %b", $realtime, what, i, outputs[i]);
            end
        end
    endtask

    initial begin
        #1 rstn = 1'b0;
        #10;
        count_unknown(idle_outputs, "idle, in reset");
        count_unknown(open_outputs, "open frame, in reset");
        rstn = 1'b1;
        #10;
        count_unknown(idle_outputs, "idle, after reset");
        count_unknown(open_outputs, "open frame, after reset");

        $display("checked_outputs = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
