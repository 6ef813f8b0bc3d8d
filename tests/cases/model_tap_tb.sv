// Tap of the model: the codes of +codes=FILE at 10 GSa/s and TAP = +tap, printed as 'sample vdiff' lines
`timescale 1ps / 1fs

module model_tap_tb;

    localparam realtime PERIOD = 100ps;

    logic       clk = 0;
    logic [5:0] d = 0;
    logic [2:0] p0 = 3, p1 = 3, p2 = 3, p3 = 3;
    logic [2:0] tap;
    real        outp, outn;

    twill_ladder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        string file_name;
        int file, value, tap_code;
        int codes [$];

        if (!$value$plusargs("tap=%d", tap_code) || tap_code < 0 || tap_code > 7)
            $fatal(1, "model_tap_tb: +tap must be a TAP code 0 to 7");
        if (!$value$plusargs("codes=%s", file_name))
            $fatal(1, "model_tap_tb: +codes names no file");
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "model_tap_tb: cannot open %s", file_name);
        while ($fscanf(file, "%d", value) == 1)
            codes.push_back(value);
        $fclose(file);
        if (codes.size() == 0)
            $fatal(1, "model_tap_tb: %s holds no codes", file_name);
        tap = tap_code;

        // The first code fills the input, retiming and tap flops, so sample 0 follows itself. Each print
        // comes one clock after its code's capture.
        d = codes[0];
        repeat (3) @(posedge clk);
        foreach (codes[n]) begin
            @(negedge clk) d = codes[n];
            @(posedge clk);
            #(PERIOD / 4);
            if (n > 0)
                $display("%0d %.9e", n - 1, outp - outn);
        end
        @(posedge clk);
        #(PERIOD / 4);
        $display("%0d %.9e", codes.size() - 1, outp - outn);
        $finish;
    end

endmodule
