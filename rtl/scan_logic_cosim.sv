// scan_logic with its ports packed into vectors for ngspice's d_cosim (Verilator, built by vlnggen)

// The d_cosim shim shifts an int, so no port may be wider than 32 bits, and it lists each
// vector from its most significant bit. The instance therefore reads clk rst_n start awake dim up dn,
// then sel0..sel31, selb0..selb31, strobe flag_p flag_n pix0..pix4 valid busy read_even read_odd
// pwr_en mode0 mode1 and 17 spares.
//
// d_cosim's outputs read zero at the operating point, before the model's first evaluation, so
// pwr_en is low there, the value that reset holds whatever awake is.
module scan_logic_cosim (
    input  wire [6:0]  inputs,
    output wire [31:0] select,
    output wire [31:0] select_bar,
    output wire [31:0] status
);

    logic [31:0] sel, selb;
    logic [4:0]  pix;
    logic        read_even, read_odd, strobe, pwr_en, flag_p, flag_n, valid, busy;
    logic [1:0]  mode;

    scan_logic logic_core (
        .clk    (inputs[6]),
        .rst_n  (inputs[5]),
        .start  (inputs[4]),
        .awake  (inputs[3]),
        .dim    (inputs[2]),
        .up     (inputs[1]),
        .dn     (inputs[0]),
        .sel    (sel),
        .selb   (selb),
        .read_even (read_even),
        .read_odd  (read_odd),
        .strobe (strobe),
        .pwr_en (pwr_en),
        .flag_p (flag_p),
        .flag_n (flag_n),
        .pix    (pix),
        .valid  (valid),
        .busy   (busy),
        .mode   (mode)
    );

    // bit order
    for (genvar bit_index = 0; bit_index < 32; bit_index++) begin : gen_select
        assign select[31 - bit_index]     = sel[bit_index];
        assign select_bar[31 - bit_index] = selb[bit_index];
    end

    assign status = {strobe, flag_p, flag_n, pix[0], pix[1], pix[2], pix[3], pix[4], valid, busy, read_even, read_odd,
                     pwr_en, mode[0], mode[1], 17'd0};

endmodule
