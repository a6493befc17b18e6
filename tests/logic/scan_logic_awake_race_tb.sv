// Split decision of the mode flops when awake changes on the edge that takes a start
`timescale 1ns / 1ps

module scan_logic_awake_race_tb;

    localparam realtime PERIOD = 1000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic awake = 1'b0;
    logic up = 1'b0, dn = 1'b0;

    logic [31:0] sel, selb;
    logic read_even, read_odd, strobe, pd, flag_p, flag_n, valid, busy;
    logic pwr_en;

    // power down as the analog forms it
    assign pd = ~pwr_en;
    logic [4:0] pix;
    logic [1:0] mode;

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    scan_logic dut (
        .clk(clk), .rst_n(rst_n), .start(start), .awake(awake), .dim(1'b0), .up(up), .dn(dn),
        .sel(sel), .selb(selb), .read_even(read_even), .read_odd(read_odd),
        .strobe(strobe), .pwr_en(pwr_en), .flag_p(flag_p), .flag_n(flag_n),
        .pix(pix), .valid(valid), .busy(busy), .mode(mode)
    );

    // A split decision of the mode flops can load 00 on the edge that takes the start while
    // powered is set. Zero-delay RTL cannot split them, so the mode flops are held at SLEEP for
    // that one edge while awake rises, and the logic must still end asleep with pd high once
    // awake has fallen.
    task automatic split_start(input string name);
        rst_n = 1'b0;
        #(2 * PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // the third rising edge takes the start
        @(posedge dut.clk_gated);
        @(negedge clk);
        force dut.state = dut.state.first();
        @(posedge clk);
        #1;
        awake = 1'b1;
        @(negedge clk);
        release dut.state;

        // awake is dropped again while the macro sleeps
        repeat (50) @(posedge clk);
        awake = 1'b0;
        repeat (200) @(posedge clk);
        #100;
        if (!(mode === 2'b00 && pd === 1'b1 && busy === 1'b0)) begin
            failures++;
            $display("FAIL %s: mode %b, busy %b, pd %b, powered %b, 200 cycles after awake fell",
                     name, mode, busy, pd, dut.powered);
        end
    endtask

    initial begin
        split_start("awake rising on the start edge, mode flops split to SLEEP");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
