// Reset test of scan_logic: every flop starts unknown, and no output may stay unknown
`timescale 1ns / 1ps

module scan_logic_reset_tb;

    localparam realtime PERIOD = 1000.0;
    localparam int OUTPUT_BITS = 78;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'bx;
    logic awake = 1'bx;
    logic dim = 1'bx;
    logic up = 1'bx, dn = 1'bx;

    logic [31:0] sel, selb;
    logic read_even, read_odd, strobe, pd, flag_p, flag_n, valid, busy;
    logic pwr_en;

    // power down as the analog forms it
    assign pd = ~pwr_en;
    logic [4:0] pix;
    logic [1:0] mode;

    logic [OUTPUT_BITS - 1:0] outputs;
    logic [OUTPUT_BITS - 1:0] unknown = '0;
    bit checking = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    scan_logic dut (
        .clk(clk), .rst_n(rst_n), .start(start), .awake(awake), .dim(dim), .up(up), .dn(dn),
        .sel(sel), .selb(selb), .read_even(read_even), .read_odd(read_odd),
        .strobe(strobe), .pwr_en(pwr_en), .flag_p(flag_p), .flag_n(flag_n),
        .pix(pix), .valid(valid), .busy(busy), .mode(mode)
    );

    assign outputs = {sel, selb, read_even, read_odd, strobe, pd, flag_p, flag_n, pix, valid, busy, mode};

    // Every 10 ns from shortly after reset is asserted, mark the bits seen as X or Z
    initial begin
        forever begin
            #10;
            if (checking)
                for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                    if ($isunknown(outputs[bit_index]))
                        unknown[bit_index] = 1'b1;
        end
    end

    initial begin
        // flops and inputs unknown, clock running
        #(2.3 * PERIOD);
        if (!$isunknown(outputs)) begin
            $display("outputs were known before reset, so the flops did not start unknown");
            $fatal(1);
        end

        // reset
        // awake is a static pin that opens the clock gate, so it is driven from reset on.
        rst_n = 1'b0;
        awake = 1'b0;
        #5;
        checking = 1'b1;
        #(PERIOD);
        start = 1'b0;
        dim = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        #(1.2 * PERIOD);
        rst_n = 1'b1;

        // one wake and scan after release
        #(2 * PERIOD);
        start = 1'b1;
        #(PERIOD);
        start = 1'b0;
        #(160 * PERIOD);
        up = 1'b1;
        #(10 * PERIOD);
        up = 1'b0;
        dn = 1'b1;
        #(20 * PERIOD);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
