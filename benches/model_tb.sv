// Static transfer of the real-number model at TAP = 0: every code at each pin set of +pin_sets, written to +table
`timescale 1ps / 1fs

module model_tb;

    localparam realtime PERIOD = 100ps;

    logic       clk = 0;
    logic [5:0] d = 0;
    logic [2:0] p0, p1, p2, p3;
    logic [2:0] tap = 0;
    real        outp, outn;

    twill_ladder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Pin sets are four digits P0 P1 P2 P3 each, separated by commas (3333,7000,0735).
    initial begin
        string sets, table_name;
        int table_file, digit;

        if (!$value$plusargs("pin_sets=%s", sets) || sets.len() % 5 != 4)
            $fatal(1, "model_tb: +pin_sets must list four-digit pin sets separated by commas");
        if (!$value$plusargs("table=%s", table_name))
            $fatal(1, "model_tb: +table names no output file");
        table_file = $fopen(table_name, "w");
        if (table_file == 0)
            $fatal(1, "model_tb: cannot write %s", table_name);
        $fdisplay(table_file, "p0 p1 p2 p3 code vdiff");

        for (int first = 0; first < sets.len(); first += 5) begin
            for (int k = 0; k < 4; k++) begin
                digit = sets[first + k] - "0";
                if (digit < 0 || digit > 7 || (first + 4 < sets.len() && sets[first + 4] != ","))
                    $fatal(1, "model_tb: '%s' is not a list of pin sets", sets);
            end
            {p0, p1, p2, p3} = {3'(sets[first] - "0"), 3'(sets[first + 1] - "0"),
                                3'(sets[first + 2] - "0"), 3'(sets[first + 3] - "0")};

            // d is captured at one rising edge and reaches the outputs at the next. A third edge puts its
            // own symbol in the tap flops, so the level is the static one, bleed included.
            for (int code = 0; code < 64; code++) begin
                @(negedge clk) d = code;
                repeat (3) @(posedge clk);
                #(PERIOD / 4);
                $fdisplay(table_file, "%0d %0d %0d %0d %0d %.9e", p0, p1, p2, p3, code, outp - outn);
            end
        end
        $fclose(table_file);
        $finish;
    end

endmodule
