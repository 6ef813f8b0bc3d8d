// Self-checking bench of twill_cfg driving the pins of the twill_ladder model
`timescale 1ns / 1ps

module twill_cfg_tb;

    localparam real SCLK_PERIOD = 20.0;
    localparam real DAC_PERIOD = 0.1;

    // nominal model: I_k = 2.3 mA (5 + P)/8, a tap pair 2.3 mA TAP/16 plus the bleed, one unit at n3
    // gives I x 25 ohm on each side
    localparam real UNIT_CURRENT = 2.3e-3;
    localparam real BLEED = 20e-6;
    localparam real UNIT_OHM = 25.0;
    localparam real VCC = 2.5;
    localparam real TOLERANCE = 1e-4;

    logic       sclk = 1'b0, sdi = 1'b0, csn = 1'b1, rstn = 1'b1;
    logic       sdo;
    logic [2:0] p0, p1, p2, p3, tap;
    logic       clk = 1'b0;
    logic [5:0] d = '0;
    real        outp, outn;

    twill_cfg register (.sclk, .sdi, .csn, .rstn, .sdo, .p0, .p1, .p2, .p3, .tap);
    twill_ladder dac (.clk, .d, .p0, .p1, .p2, .p3, .tap, .outp, .outn);

    int failures = 0;
    int checks = 0;
    int previous_code = 0;

    // words {TAP, P3, P2, P1, P0}, named by TAP and then the codes P0 to P3
    localparam logic [14:0] RESET_WORD = {3'd0, 3'd3, 3'd3, 3'd3, 3'd3};
    localparam logic [14:0] WORD_T2_7000 = {3'd2, 3'd0, 3'd0, 3'd0, 3'd7};
    localparam logic [14:0] WORD_T5_0735 = {3'd5, 3'd5, 3'd3, 3'd7, 3'd0};
    localparam logic [14:0] WORD_T7_0735 = {3'd7, 3'd5, 3'd3, 3'd7, 3'd0};
    localparam logic [14:0] WORD_T7_0725 = {3'd7, 3'd5, 3'd2, 3'd7, 3'd0};
    localparam logic [14:0] WORD_T0_4162 = {3'd0, 3'd2, 3'd6, 3'd1, 3'd4};
    localparam logic [14:0] WORD_T3_6543 = {3'd3, 3'd3, 3'd4, 3'd5, 3'd6};
    localparam logic [14:0] WORD_T1_5271 = {3'd1, 3'd1, 3'd7, 3'd2, 3'd5};
    localparam logic [14:0] WORD_T4_2345 = {3'd4, 3'd5, 3'd4, 3'd3, 3'd2};
    localparam logic [14:0] WORD_T6_1607 = {3'd6, 3'd7, 3'd0, 3'd6, 3'd1};
    localparam logic [2:0]  PREFIX = 3'b101;

    // the 12-bit word {P3, P2, P1, P0} of the earlier register, (0,7,3,5)
    localparam logic [11:0] OLD_WORD_0735 = {3'd5, 3'd3, 3'd7, 3'd0};

    function automatic string fields(input logic [14:0] word);
        return $sformatf("TAP %0d (%0d,%0d,%0d,%0d)", word[14:12], word[2:0], word[5:3], word[8:6], word[11:9]);
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_pins(input logic [14:0] word, input string when);
        logic [14:0] pins;
        pins = {tap, p3, p2, p1, p0};
        check(pins === word, $sformatf("%s: pins %s, expected %s", when, fields(pins), fields(word)));
    endtask

    // Host frame in mode 0: SDI changes while SCLK is low, and SDO is sampled on every rising edge.
    // CSN rises half a period after the last falling edge.
    task automatic shift_bits(input logic [31:0] bits, input int length, output logic [31:0] read);
        read = '0;
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(SCLK_PERIOD / 2) sclk = 1'b1;
            read = {read[30:0], sdo};
            #(SCLK_PERIOD / 2) sclk = 1'b0;
        end
    endtask

    task automatic frame(input logic [31:0] bits, input int length, output logic [31:0] read);
        csn = 1'b0;
        shift_bits(bits, length, read);
        #(SCLK_PERIOD / 2) csn = 1'b1;
        #(SCLK_PERIOD);
    endtask

    task automatic write_word(input logic [14:0] word, input logic [14:0] previous, input string what);
        logic [31:0] read;
        frame(word, 15, read);
        check(read[14:0] === previous,
              $sformatf("%s: read back %h, expected %h", what, read[14:0], previous));
        check_pins(word, what);
    endtask

    // Expected V(OUTP) - V(OUTN) and V(OUTP) + V(OUTN) of the nominal model, from the column encoding
    // and the previous sample's symbol
    function automatic real pin_current(input logic [14:0] word, input int column);
        return UNIT_CURRENT * (5 + word[3*column +: 3]) / 8.0;
    endfunction

    function automatic real tap_current(input logic [14:0] word);
        return UNIT_CURRENT * word[14:12] / 16.0 + BLEED;
    endfunction

    task automatic expected_levels(input logic [14:0] word, input int code, input int previous,
                                   output real vdiff, output real vsum);
        int select, on_units;
        select = code / 16;
        vdiff = 0.0;
        vsum = 2.0 * VCC;
        for (int column = 0; column < 4; column++) begin
            // a column holds 16 units with its carry; the column-3 carry is held off
            on_units = column < select ? 16 : column == select ? code % 16 : 0;
            vdiff += UNIT_OHM / 8.0 * pin_current(word, column) * (2 * on_units - 16);
            vsum -= 2.0 * UNIT_OHM * pin_current(word, column);
        end

        // three tap pairs at n3, previous symbol s of them steering into OUTP
        vdiff += UNIT_OHM * tap_current(word) * (3 - 2 * (previous / 16));
        vsum -= 3.0 * UNIT_OHM * tap_current(word);
    endtask

    task automatic dac_cycle();
        #(DAC_PERIOD / 2) clk = 1'b1;
        #(DAC_PERIOD / 2) clk = 1'b0;
    endtask

    // Levels at the column boundary codes, so a word in the wrong columns fails. Each code is held for
    // two clocks, so the tap flops hold the symbol of the code before it.
    task automatic check_transfer(input logic [14:0] word, input string what);
        int codes [9] = '{0, 15, 16, 31, 32, 47, 48, 63, 0};
        real vdiff, vsum;
        foreach (codes[i]) begin
            d = codes[i];
            dac_cycle();
            dac_cycle();
            expected_levels(word, codes[i], previous_code, vdiff, vsum);
            check(outp - outn > vdiff - TOLERANCE && outp - outn < vdiff + TOLERANCE
                  && outp + outn > vsum - TOLERANCE && outp + outn < vsum + TOLERANCE,
                  $sformatf("%s, word %s, code %0d after %0d: vdiff %.5f V, vsum %.5f V, expected %.5f V, %.5f V",
                            what, fields(word), codes[i], previous_code, outp - outn, outp + outn, vdiff, vsum));
            previous_code = codes[i];
        end
    endtask

    initial begin : frames
        logic [31:0] read;

        // three DAC clocks at code 0 fill the input, retiming and tap flops
        repeat (3) dac_cycle();

        // reset with no SCLK having run
        rstn = 1'b0;
        #(SCLK_PERIOD);
        check_pins(RESET_WORD, "reset");
        check(sdo === 1'b0, "reset: sdo not 0");
        rstn = 1'b1;
        #(SCLK_PERIOD);
        check_transfer(RESET_WORD, "after reset");

        // unequal words with unequal tap codes, each read back by the next frame
        write_word(WORD_T2_7000, 15'h0, "word TAP 2 (7,0,0,0)");
        check_transfer(WORD_T2_7000, "word TAP 2 (7,0,0,0)");
        write_word(WORD_T5_0735, WORD_T2_7000, "word TAP 5 (0,7,3,5)");
        check_transfer(WORD_T5_0735, "word TAP 5 (0,7,3,5)");
        write_word(WORD_T7_0735, WORD_T5_0735, "word TAP 7 (0,7,3,5)");
        check_transfer(WORD_T7_0735, "word TAP 7 (0,7,3,5)");
        write_word(WORD_T7_0725, WORD_T7_0735, "word TAP 7 (0,7,2,5)");
        check_transfer(WORD_T7_0725, "word TAP 7 (0,7,2,5)");
        write_word(WORD_T0_4162, WORD_T7_0725, "word TAP 0 (4,1,6,2)");
        check_transfer(WORD_T0_4162, "word TAP 0 (4,1,6,2)");

        // a frame cut short after 7 bits leaves the pins alone
        frame(WORD_T3_6543[14:8], 7, read);
        check(read[6:0] === WORD_T0_4162[14:8], $sformatf("short frame: read back %b", read[6:0]));
        check_pins(WORD_T0_4162, "short frame");
        check_transfer(WORD_T0_4162, "short frame");

        // a 12-bit frame of the earlier word is short too
        frame(OLD_WORD_0735, 12, read);
        check(read[11:0] === {WORD_T0_4162[7:0], WORD_T3_6543[14:11]},
              $sformatf("12-bit frame: read back %b", read[11:0]));
        check_pins(WORD_T0_4162, "12-bit frame");
        check_transfer(WORD_T0_4162, "12-bit frame");

        // 18 bits load the last 15, as a chain through SDO would
        frame({PREFIX, WORD_T1_5271}, 18, read);
        check(read[17:0] === {WORD_T3_6543[10:8], OLD_WORD_0735, PREFIX},
              $sformatf("18-bit frame: read back %b", read[17:0]));
        check_pins(WORD_T1_5271, "18-bit frame");
        check_transfer(WORD_T1_5271, "18-bit frame");

        // SCLK for another device on the bus, with CSN high
        for (int i = 0; i < 5; i++) begin
            sdi = i[0];
            #(SCLK_PERIOD / 2) sclk = 1'b1;
            #(SCLK_PERIOD / 2) sclk = 1'b0;
            check(sdo === WORD_T1_5271[14], "SCLK with CSN high: sdo moved");
        end
        check_pins(WORD_T1_5271, "SCLK with CSN high");
        write_word(WORD_T1_5271, WORD_T1_5271, "word TAP 1 (5,2,7,1) again");

        // an empty frame, then a short one, still leave the pins alone
        csn = 1'b0;
        #(SCLK_PERIOD) csn = 1'b1;
        #(SCLK_PERIOD);
        frame(WORD_T3_6543[14:10], 5, read);
        check(read[4:0] === WORD_T1_5271[14:10], $sformatf("short frame after an empty one: read back %b", read[4:0]));
        check_pins(WORD_T1_5271, "short frame after an empty one");

        // reset in the middle of a frame, then the rest of that frame
        csn = 1'b0;
        shift_bits(WORD_T4_2345[14:7], 8, read);
        #(SCLK_PERIOD / 4) rstn = 1'b0;
        #(SCLK_PERIOD / 4);
        check_pins(RESET_WORD, "reset in a frame");
        check(sdo === 1'b0, "reset in a frame: sdo not 0");
        check_transfer(RESET_WORD, "reset in a frame");
        rstn = 1'b1;
        shift_bits(WORD_T4_2345[6:0], 7, read);
        #(SCLK_PERIOD / 2) csn = 1'b1;
        #(SCLK_PERIOD);
        check(read[6:0] === 7'b0, $sformatf("rest of the frame after reset: read back %b", read[6:0]));
        check_pins(RESET_WORD, "7 bits after reset");
        check_transfer(RESET_WORD, "7 bits after reset");

        write_word(WORD_T6_1607, {8'b0, WORD_T4_2345[6:0]}, "word TAP 6 (1,6,0,7)");
        check_transfer(WORD_T6_1607, "word TAP 6 (1,6,0,7)");
        write_word(WORD_T6_1607, WORD_T6_1607, "word TAP 6 (1,6,0,7) again");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, by count of SCLK periods
    initial begin
        #(2000 * SCLK_PERIOD);
        $fatal(1, "twill_cfg_tb: the sequence did not end");
    end

endmodule
