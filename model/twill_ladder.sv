// Real-number model of the twill-ladder DAC macro
//
// The code is captured by the input flops, split by the column encoder into 20 switch states and
// captured again by the retiming flops, so it reaches the outputs one clock after its capture. Each
// switch steers its column's unit current into the OUTN ladder when on and into the OUTP ladder when
// off, and each side's output is VCC minus the weighted ladder currents times the output resistance
// in parallel with the 50 ohm load. The tap flops hold the carries of columns 0..2 (the symbol's
// thermometer t1..t3) one clock longer, and each of the three tap pairs steers its current into n3 of
// the OUTP ladder when its delayed t_k is 1, the opposite sense to a main switch. The pins p0..p3 and
// tap act at once.
//
// Parameters come from the file named by +twill_params=FILE, one 'name value' line each, every
// name below exactly once ('#' starts a comment). Without the plusarg the nominal values are used.
//
//   current_c<k>_p<P>   unit current of column k (0..3) at pin code P (0..7), A
//   current_tap_t<T>    current of one tap pair at TAP code T (0..7), bleed included, A
//   weight_n<j>         weight of ladder node j (0..3) at the output, in units of 1/8 of node n3
//   r_out               ladder output resistance at n3 without the load, ohm
//   r_load              load on each output to VCC, ohm
//   vcc                 supply, V
`timescale 1ps / 1fs

module twill_ladder (
    input  logic       clk,
    input  logic [5:0] d,
    input  logic [2:0] p0, p1, p2, p3,
    input  logic [2:0] tap,
    output real        outp, outn
);

    localparam int COLUMNS = 4;
    localparam int PIN_CODES = 8;
    localparam int NODES = 4;
    localparam int TAP_CODES = 8;
    localparam int TAP_PAIRS = 3;
    localparam int CURRENTS = COLUMNS * PIN_CODES;
    localparam int PARAMETERS = CURRENTS + TAP_CODES + NODES + 3;

    // nominal values
    localparam real NOMINAL_CURRENT = 2.3e-3;
    localparam real NOMINAL_BLEED = 20e-6;
    localparam real NOMINAL_R = 25.0;

    real unit_current [COLUMNS][PIN_CODES];
    real tap_current [TAP_CODES];
    real weight [NODES];
    real r_out, r_load, vcc;
    bit  ready = 0;

    // parameters
    initial begin : parameters
        string file_name;

        for (int k = 0; k < COLUMNS; k++)
            for (int pin = 0; pin < PIN_CODES; pin++)
                unit_current[k][pin] = NOMINAL_CURRENT * (5 + pin) / 8.0;
        for (int code = 0; code < TAP_CODES; code++)
            tap_current[code] = NOMINAL_CURRENT * code / 16.0 + NOMINAL_BLEED;
        for (int j = 0; j < NODES; j++)
            weight[j] = 1 << j;
        r_out = 2 * NOMINAL_R;
        r_load = 50.0;
        vcc = 2.5;

        if ($value$plusargs("twill_params=%s", file_name))
            read_parameters(file_name);
        ready = 1;
    end

    task automatic read_parameters(input string file_name);
        int file, status, number, count;
        string line, name, rest;
        real value;
        int index;
        bit seen [PARAMETERS];

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "twill_ladder: cannot open parameter file %s", file_name);

        number = 0;
        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (status == 0)
                break;
            number++;
            line = strip_comment(line);
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 && name == "")
                continue;
            if (count != 2)
                $fatal(1, "twill_ladder: %s:%0d: expected 'name value', got '%s'", file_name, number, line);
            if (!(value > 0.0))
                $fatal(1, "twill_ladder: %s:%0d: %s must be positive", file_name, number, name);
            index = assign_parameter(name, value);
            if (index < 0)
                $fatal(1, "twill_ladder: %s:%0d: unknown parameter %s", file_name, number, name);
            if (seen[index])
                $fatal(1, "twill_ladder: %s:%0d: %s is given twice", file_name, number, name);
            seen[index] = 1;
        end
        $fclose(file);

        for (index = 0; index < PARAMETERS; index++)
            if (!seen[index])
                $fatal(1, "twill_ladder: %s lacks %s", file_name, parameter_name(index));
    endtask

    // parameter index: the currents column by column, the tap currents, the weights, r_out, r_load and vcc
    function automatic string parameter_name(input int index);
        if (index < CURRENTS)
            return $sformatf("current_c%0d_p%0d", index / PIN_CODES, index % PIN_CODES);
        index -= CURRENTS;
        if (index < TAP_CODES)
            return $sformatf("current_tap_t%0d", index);
        index -= TAP_CODES;
        if (index < NODES)
            return $sformatf("weight_n%0d", index);
        case (index - NODES)
            0: return "r_out";
            1: return "r_load";
            default: return "vcc";
        endcase
    endfunction

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#" || line[i] == "\n")
                return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic int assign_parameter(input string name, input real value);
        int index;
        for (index = 0; index < PARAMETERS; index++)
            if (name == parameter_name(index))
                break;
        if (index < CURRENTS)
            unit_current[index / PIN_CODES][index % PIN_CODES] = value;
        else if (index < CURRENTS + TAP_CODES)
            tap_current[index - CURRENTS] = value;
        else if (index < CURRENTS + TAP_CODES + NODES)
            weight[index - CURRENTS - TAP_CODES] = value;
        else if (name == "r_out")
            r_out = value;
        else if (name == "r_load")
            r_load = value;
        else if (name == "vcc")
            vcc = value;
        else
            return -1;
        return index;
    endfunction

    // input flops
    logic [5:0] code;
    always_ff @(posedge clk)
        code <= d;

    // column encoder: t_k = (sel >= k), bit b of column k = D_b ? t_k : t_(k+1), carry = t_(k+1)
    logic [1:0] sel;
    logic [4:0] t;
    logic [4*COLUMNS-1:0] bits;
    logic [COLUMNS-1:0] carry;

    assign sel = code[5:4];
    assign t = {1'b0, sel == 2'd3, sel >= 2'd2, sel >= 2'd1, 1'b1};

    for (genvar k = 0; k < COLUMNS; k++) begin : column
        for (genvar b = 0; b < 4; b++) begin : mux
            assign bits[4*k + b] = code[b] ? t[k] : t[k + 1];
        end
        // the column-3 carry switch is held to the off side
        assign carry[k] = (k == COLUMNS - 1) ? 1'b0 : t[k + 1];
    end

    // retiming flops, and the tap flops behind the carries of columns 0..2
    logic [4*COLUMNS-1:0] bit_on;
    logic [COLUMNS-1:0] carry_on;
    logic [TAP_PAIRS-1:0] tap_on;
    always_ff @(posedge clk) begin
        bit_on <= bits;
        carry_on <= carry;
        tap_on <= carry_on[TAP_PAIRS-1:0];
    end

    // switches into the ladder nodes: carry and b0 at n0, b1 at n1, b2 at n2, b3 at n3
    logic [3*COLUMNS-1:0] pin;
    assign pin = {p3, p2, p1, p0};

    real node_p [NODES];
    real node_n [NODES];
    real current, load, sum_p, sum_n;
    logic known;

    // Both outputs read 0 V until the retiming flops, the tap flops and the pins hold known values,
    // because a real cannot carry X and any level in the output range would pass as a code. The tap
    // flops are known one clock after the retiming flops. The XOR reduction is x when any bit is x or
    // z. We avoid $isunknown here, because Icarus 13 returned 1 for this 38-bit concatenation with
    // every bit known.
    always @(ready, pin, tap, bit_on, carry_on, tap_on) begin
        known = ready && (^{pin, tap, bit_on, carry_on, tap_on}) !== 1'bx;

        for (int j = 0; j < NODES; j++) begin
            node_p[j] = 0.0;
            node_n[j] = 0.0;
        end
        if (known)
            for (int k = 0; k < COLUMNS; k++) begin
                current = unit_current[k][pin[3*k +: 3]];
                steer(carry_on[k], current, 0);
                for (int b = 0; b < 4; b++)
                    steer(bit_on[4*k + b], current, b);
            end

        // crossed tap pairs at n3: a delayed t_k of 1 steers into OUTP
        if (known)
            for (int k = 0; k < TAP_PAIRS; k++)
                steer(!tap_on[k], tap_current[tap], NODES - 1);

        // a unit at n3 sees r_out || r_load, and one at n_j weight_n<j>/8 of that
        load = r_out * r_load / (r_out + r_load);
        sum_p = 0.0;
        sum_n = 0.0;
        for (int j = 0; j < NODES; j++) begin
            sum_p += weight[j] / 8.0 * node_p[j];
            sum_n += weight[j] / 8.0 * node_n[j];
        end
        outp = known ? vcc - load * sum_p : 0.0;
        outn = known ? vcc - load * sum_n : 0.0;
    end

    task automatic steer(input logic on, input real current, input int node);
        if (on)
            node_n[node] += current;
        else
            node_p[node] += current;
    endtask

endmodule
