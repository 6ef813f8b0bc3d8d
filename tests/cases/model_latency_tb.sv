// Latency, pins, tap and unknown start of the model: prints 'label outp outn' lines
`timescale 1ps / 1fs

module model_latency_tb;

    logic       clk = 0;
    logic [5:0] d = 0;
    logic [2:0] p0 = 3, p1 = 3, p2 = 3, p3 = 3;
    logic [2:0] tap = 0;
    real        outp, outn;

    twill_ladder dut (.*);

    task automatic show(input string label);
        $display("%s %.9e %.9e", label, outp, outn);
    endtask

    task automatic edge_and_show(input string label);
        #50 clk = 1;
        #10 show(label);
        #40 clk = 0;
    endtask

    initial begin
        #10 show("start");
        edge_and_show("first_edge");
        edge_and_show("second_edge");
        d = 63;
        edge_and_show("captured");
        d = 5;
        edge_and_show("retimed");
        edge_and_show("next");
        p0 = 7;
        #1 show("pin");
        tap = 7;
        #1 show("tap");
        tap = 'x;
        #1 show("unknown_tap");
        tap = 0;
        p1 = 'x;
        #1 show("unknown_pin");
        $finish;
    end

endmodule
