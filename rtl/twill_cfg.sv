// twill_cfg: SPI register of the column current pins and the tap code
//
// The host shifts a 15-bit word {TAP, P3, P2, P1, P0} in, most significant bit first, on rising SCLK while
// CSN is low (mode 0), and CSN rising copies it to the pins if the frame carried at least 15 bits, so a
// frame cut short leaves the pins alone and a longer one loads its last 15 bits. SDO shows the top bit of
// the shift register, re-timed on falling SCLK, so the next frame reads the word back and registers chain.
`timescale 1ns / 1ps

module twill_cfg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csn,
    input  logic       rstn,
    output logic       sdo,
    output logic [2:0] p0, p1, p2, p3,
    output logic [2:0] tap
);

    localparam int WIDTH = 15;
    localparam int COUNT_BITS = $clog2(WIDTH + 1);
    localparam logic [2:0] NOMINAL_PIN = 3'd3;
    localparam logic [2:0] TAP_OFF = 3'd0;

    logic [WIDTH-1:0]      shift;
    logic [WIDTH-1:0]      word;
    logic [COUNT_BITS-1:0] count;
    logic                  frame_done, frame_seen;
    logic                  sdo_bit;

    // shift register and bit count
    // The count restarts at the first edge after a CSN rising edge, which leaves frame_done unequal to
    // frame_seen. We avoid clearing it from CSN directly, because that would race the load reading it.
    always_ff @(posedge sclk or negedge rstn) begin
        if (!rstn) begin
            shift <= '0;
            count <= '0;
            frame_seen <= 1'b0;
        end else if (!csn) begin
            shift <= {shift[WIDTH-2:0], sdi};
            if (frame_seen != frame_done) begin
                count <= COUNT_BITS'(1);
                frame_seen <= frame_done;
            end else if (count != WIDTH) begin
                count <= count + 1'b1;
            end
        end
    end

    // read-back, re-timed on falling SCLK
    always_ff @(negedge sclk or negedge rstn) begin
        if (!rstn)
            sdo_bit <= 1'b0;
        else if (!csn)
            sdo_bit <= shift[WIDTH-1];
    end

    // load on CSN rising
    always_ff @(posedge csn or negedge rstn) begin
        if (!rstn) begin
            word <= {TAP_OFF, {4{NOMINAL_PIN}}};
            frame_done <= 1'b0;
        end else begin
            if (count == WIDTH)
                word <= shift;
            frame_done <= ~frame_seen;
        end
    end

    assign sdo = sdo_bit;
    assign {tap, p3, p2, p1, p0} = word;

endmodule
