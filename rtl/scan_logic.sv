// Scan control of the 32-pixel line. A start pulse, synchronised to clk by two flops, begins a scan that
// selects pixels 0 to 31 in turn, each for one clock cycle from a rising edge. The window comparators are
// strobed while clk is low in each select cycle, and their held decisions leave on the next rising edge
// as flag_p/flag_n with pix and a one-cycle valid. Between scans pixel 0 stays selected and the strobe low.
module scan_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        up,
    input  logic        dn,
    output logic [31:0] sel,
    output logic [31:0] selb,
    output logic        strobe,
    output logic        flag_p,
    output logic        flag_n,
    output logic [4:0]  pix,
    output logic        valid,
    output logic        busy
);

    // start synchroniser
    logic start_meta, start_sync, start_last;
    logic start_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_rise = start_sync & ~start_last;

    // pixel counter
    logic [4:0] index;

    always_ff @(posedge clk or negedge rst_n) begin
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
    // The decoder is combinational on the counter, so a select line can glitch briefly when several
    // counter bits change. The readout has half a cycle to settle before the strobe.
    assign sel  = 32'd1 << index;
    assign selb = ~sel;

    // strobe
    // busy changes only on the rising edge, one clock-to-output delay after ~clk has already fallen,
    // so this clock gate cannot glitch.
    assign strobe = busy & ~clk;

    // decision capture
    always_ff @(posedge clk or negedge rst_n) begin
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
