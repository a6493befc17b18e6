// Wake-and-scan control of the 32-pixel line. A start pulse, synchronised to clk, releases power-down
// and counts SETTLE_CYCLES clocks while the analog settles (mode WAKE), then reads pixels 0 to 31 in
// turn, one clock cycle each (mode SCAN), and asserts pd again one cycle after the last flag leaves
// (mode SLEEP). With awake held high the analog stays powered and a start scans at once. In sleep a
// kit clock gate stops the clock to every flop but the two of the start synchroniser.
module scan_logic #(
    parameter int SETTLE_CYCLES = 150
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        awake,
    input  logic        up,
    input  logic        dn,
    output logic [31:0] sel,
    output logic [31:0] selb,
    output logic        read_even,
    output logic        read_odd,
    output logic        strobe,
    output logic        pd,
    output logic        flag_p,
    output logic        flag_n,
    output logic [4:0]  pix,
    output logic        valid,
    output logic        busy,
    output logic [1:0]  mode
);

    typedef enum logic [1:0] {
        SLEEP = 2'b00,
        WAKE  = 2'b01,
        SCAN  = 2'b10
    } mode_t;

    mode_t state;
    logic  scanning;
    logic  powered;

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
    // the clock only while the macro is awake or powered, its last capture leaves or a change of the
    // start is pending. The gate is the kit's latch cell, instantiated by name so that synthesis keeps it.
    logic start_seen, start_last;
    logic clk_enable, clk_gated;

    assign clk_enable = busy | valid | powered | (start_sync ^ start_seen) | (start_seen ^ start_last);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clk_enable),
        .GCLK (clk_gated)
    );

    // start edge
    // start_seen keeps the scan three rising edges after start, as with two rising-edge flops.
    logic start_rise;

    // awake_taken samples the asynchronous awake pin on the edge before the one that takes a start,
    // so that both mode flops decide on one flop's output.
    logic awake_taken;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            start_seen  <= 1'b0;
            start_last  <= 1'b0;
            awake_taken <= 1'b0;
        end else begin
            start_seen  <= start_sync;
            start_last  <= start_seen;
            awake_taken <= awake;
        end
    end

    assign start_rise = start_seen & ~start_last;

    // mode and counters
    // One counter serves both modes: it counts settle cycles in WAKE and the pixel index in SCAN. A
    // start in WAKE or SCAN is ignored.
    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);
    localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);

    logic [COUNT_BITS-1:0] count;
    logic [4:0] index;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            count <= '0;
        end else begin
            case (state)
                SLEEP: begin
                    count <= '0;
                    if (start_rise && awake_taken)
                        state <= SCAN;
                    else if (start_rise)
                        state <= WAKE;
                end
                WAKE: begin
                    count <= count + 1'b1;
                    if (count == SETTLE_LAST) begin
                        state <= SCAN;
                        count <= '0;
                    end
                end
                SCAN: begin
                    count <= count + 1'b1;
                    if (count[4:0] == 5'd31)
                        state <= SLEEP;
                end
                default: state <= SLEEP;
            endcase
        end
    end

    assign index    = (state == SCAN) ? count[4:0] : 5'd0;
    assign scanning = (state == SCAN);
    assign busy     = (state != SLEEP);
    assign mode     = 2'(state);

    // power down
    // powered rises with the start and falls on the first edge in SLEEP that takes no start, a cycle
    // after the last capture, so the window's held decisions are sampled before its latches are
    // powered down. Its reset value is zero like every other flop's, because d_cosim's Verilator
    // model starts all flops at zero and sees no reset edge when rst_n is low from time zero.
    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n)
            powered <= 1'b0;
        else if (state == SLEEP)
            powered <= start_rise;
    end

    assign pd = ~powered & ~awake;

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
    // scanning changes only on the rising edge, one clock-to-output delay after ~clk has already
    // fallen, so this clock gate cannot glitch.
    assign strobe = scanning & ~clk;

    // decision capture
    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            flag_p <= 1'b0;
            flag_n <= 1'b0;
            pix    <= 5'd0;
            valid  <= 1'b0;
        end else begin
            flag_p <= scanning & up;
            flag_n <= scanning & dn;
            pix    <= index;
            valid  <= scanning;
        end
    end

endmodule
