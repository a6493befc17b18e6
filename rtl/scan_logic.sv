// Wake-and-scan control of the 32-pixel line. The analog is powered from a start or from a
// synchronised awake, and a settle count of SETTLE_CYCLES clocks (DIM_CYCLES with dim high) runs
// from the edge that powers it.
// A start waits in WAKE for what is left of the count, then reads pixels 0 to 31 one a cycle in
// SCAN. SCAN lasts one more cycle after the last flag leaves, and the edge that ends it drops
// pwr_en unless awake is still high, so busy and mode leave SCAN on the edge that powers the analog
// down. pwr_en is active high, so the analog reads an unpowered logic domain as power down.
module scan_logic #(
    parameter int SETTLE_CYCLES = 150,
    parameter int DIM_CYCLES = 4000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        awake,
    input  logic        dim,
    input  logic        up,
    input  logic        dn,
    output logic [31:0] sel,
    output logic [31:0] selb,
    output logic        read_even,
    output logic        read_odd,
    output logic        strobe,
    output logic        pwr_en,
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

    mode_t state, state_next;
    logic  last_out;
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
    // the clock only while the macro is busy or powered, or a change of start or awake is pending;
    // busy lasts to the edge after the last capture. The gate is the kit's latch cell, instantiated
    // by name so that synthesis keeps it.
    //
    // The raw awake pin opens the gate, because a synchroniser flop on the free-running clock would
    // draw its 20 nA through every sleep. The gate's latch can go metastable when awake changes at a
    // rising clock edge while the gate is otherwise closed. That is harmless, because on such an edge
    // every gated flop but awake_taken and dim_meta loads the value it already holds, and those two
    // are the first stages of synchronisers. dim_taken is read only once the analog is powered.
    logic start_seen, start_last, awake_taken;
    logic clk_enable, clk_gated;

    assign clk_enable = busy | powered | awake | awake_taken | (start_sync ^ start_seen)
                        | (start_seen ^ start_last);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clk_enable),
        .GCLK (clk_gated)
    );

    // start edge and awake
    // start_seen keeps the scan three rising edges after start, as with two rising-edge flops.
    // awake_taken samples the asynchronous awake pin, and powered takes it a cycle later.
    logic start_rise;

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

    // dim synchroniser
    // dim is a static pin, so it opens no clock gate. It is sampled only while the gate is open, two
    // edges ahead of the earliest end of a count.
    logic dim_meta, dim_taken;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            dim_meta  <= 1'b0;
            dim_taken <= 1'b0;
        end else begin
            dim_meta  <= dim;
            dim_taken <= dim_meta;
        end
    end

    // mode and counters
    // One counter serves both modes. Outside SCAN it counts the cycles since the analog was powered,
    // and settled keeps the end of that count through later scans. In SCAN it is the pixel index,
    // and zero in the cycle after the last capture. The count ends at or past its last value, so
    // that dim falling after SETTLE_CYCLES ends it on the edge after dim_taken falls.
    localparam int LONGEST = DIM_CYCLES > SETTLE_CYCLES ? DIM_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = LONGEST > 32 ? $clog2(LONGEST) : 5;
    localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] DIM_LAST = COUNT_BITS'(DIM_CYCLES - 1);

    logic [COUNT_BITS-1:0] count, count_last;
    logic [4:0] index;
    logic count_ended, settled, settle_done;

    assign count_last  = dim_taken ? DIM_LAST : SETTLE_LAST;
    assign count_ended = count >= count_last;
    assign settle_done = settled | (powered & count_ended);

    // mode
    // SCAN selects pixels 0 to 31 and then holds one more cycle, last_out, with no strobe and pixel 0
    // selected, while the flags of pixel 31 leave. The edge that ends last_out returns to SLEEP, or
    // takes a start into the next scan at once, since the count has ended. A start in WAKE or in
    // SCAN before last_out is ignored.
    always_comb begin
        state_next = state;
        case (state)
            SLEEP, SCAN: begin
                if (state == SCAN && !last_out)
                    state_next = SCAN;
                else if (start_rise && settle_done)
                    state_next = SCAN;
                else if (start_rise)
                    state_next = WAKE;
                else
                    state_next = SLEEP;
            end
            WAKE:
                if (settle_done)
                    state_next = SCAN;
            default: state_next = SLEEP;
        endcase
    end

    // power down
    // The analog is powered after every edge that leaves the mode out of SLEEP or sees awake_taken
    // high, so pwr_en and busy fall on the same edge and busy low means power down unless awake holds
    // the analog powered. pwr_en therefore falls a cycle after the last capture, so the window's held
    // decisions are sampled before its latches are powered down. Every flop resets to zero, because
    // d_cosim's Verilator model starts all flops at zero and sees no reset edge when rst_n is low
    // from time zero.
    logic power_next;

    assign power_next = (state_next != SLEEP) | awake_taken;

    // mode, power and settle flops
    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state    <= SLEEP;
            last_out <= 1'b0;
            count    <= '0;
            settled  <= 1'b0;
            powered  <= 1'b0;
        end else begin
            powered <= power_next;

            // settle count
            if (!power_next) begin
                count   <= '0;
                settled <= 1'b0;
            end else if (powered && !settled) begin
                count <= count + 1'b1;
                if (count_ended)
                    settled <= 1'b1;
            end

            state    <= state_next;
            last_out <= scanning && count[4:0] == 5'd31;

            if (scanning)
                count <= (count[4:0] == 5'd31) ? '0 : count + 1'b1;
            else if (state_next == SCAN)
                count <= '0;
        end
    end

    assign index    = scanning ? count[4:0] : 5'd0;
    assign scanning = (state == SCAN) & ~last_out;
    assign busy     = (state != SLEEP);
    assign mode     = 2'(state);
    assign pwr_en   = powered;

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
