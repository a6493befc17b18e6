// Scan control of the 32-pixel line. A start pulse, synchronised to clk by two flops, begins a scan that
// reads pixels 0 to 31 in turn, each for one clock cycle from a rising edge. The readout line has an even
// and an odd half, and each pixel is joined to its half one cycle before it is read. The window comparators
// are strobed while clk is low in each read cycle, and their held decisions leave on the next rising edge
// as flag_p/flag_n with pix and a one-cycle valid. Between scans pixel 0 is read with pixel 1 joined and
// the strobe low, and a kit clock gate stops the clock to every flop but the two of the synchroniser.
module scan_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        up,
    input  logic        dn,
    output logic [31:0] sel,
    output logic [31:0] selb,
    output logic        read_even,
    output logic        read_odd,
    output logic        strobe,
    output logic        flag_p,
    output logic        flag_n,
    output logic [4:0]  pix,
    output logic        valid,
    output logic        busy
);

    // start synchroniser
    // The second flop runs on the falling edge, so that what it hands to the gated flops is half a
    // cycle old at their rising edge. On the same edge the clock gate's insertion delay would let
    // them sample its new value. start_meta still gets half a cycle to settle.
    logic start_meta, start_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_meta <= 1'b0;
        else
            start_meta <= start;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= 1'b0;
        else
            start_sync <= start_meta;
    end

    // clock gate
    // A clocked flop draws about 20 nA at 1 MHz, several times its leakage, so the other flops see
    // the clock only while a scan, its last capture or a change of the start is pending. The gate
    // is the kit's latch cell, instantiated by name so that synthesis keeps it.
    logic start_seen, start_last;
    logic clk_enable, clk_gated;

    assign clk_enable = busy | valid | (start_sync ^ start_seen) | (start_seen ^ start_last);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clk_enable),
        .GCLK (clk_gated)
    );

    // start edge
    // start_seen keeps the scan three rising edges after start, as with two rising-edge flops.
    logic start_rise;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_seen <= start_sync;
            start_last <= start_seen;
        end
    end

    assign start_rise = start_seen & ~start_last;

    // pixel counter
    logic [4:0] index;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            index <= 5'd0;
            busy  <= 1'b0;
        end else if (busy) begin
            index <= index + 5'd1;
            busy  <= (index != 5'd31);
        end else begin
            busy  <= start_rise;
        end
    end

    // select decoder
    // Pixel index is read from its half-line while pixel index + 1 already settles on the other, so
    // each pixel output has a cycle and a half before its strobe. After pixel 31 comes pixel 0. The
    // decoder is combinational on the counter, so a select line can glitch briefly when several
    // counter bits change.
    logic [4:0] index_next;

    assign index_next = index + 5'd1;
    assign sel        = (32'd1 << index) | (32'd1 << index_next);
    assign selb       = ~sel;
    assign read_odd   = index[0];
    assign read_even  = ~index[0];

    // strobe
    // busy changes only on the rising edge, one clock-to-output delay after ~clk has already fallen,
    // so this clock gate cannot glitch.
    assign strobe = busy & ~clk;

    // decision capture
    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            flag_p <= 1'b0;
            flag_n <= 1'b0;
            pix    <= 5'd0;
            valid  <= 1'b0;
        end else begin
            flag_p <= busy & up;
            flag_n <= busy & dn;
            pix    <= index;
            valid  <= busy;
        end
    end

endmodule
