// scan_logic with its ports packed into vectors for ngspice's d_cosim (Icarus, simulation="ivlng")

`timescale 1ps / 1ps

// ivlng keeps one 32-bit word a port and hangs on a wider one, so the outputs take three
// vectors. It lists the ports in declaration order and each vector from its left bit, so
// the d_cosim instance reads clk rst_n start up dn, then sel0..sel31, selb0..selb31,
// strobe flag_p flag_n pix0..pix4 valid busy.
module scan_logic_cosim (
    input  wire [0:4]  inputs,
    output wire [0:31] select,
    output wire [0:31] select_bar,
    output wire [0:9]  status
);

    logic [31:0] sel, selb;
    logic [4:0]  pix;

    scan_logic logic_core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .start  (inputs[2]),
        .up     (inputs[3]),
        .dn     (inputs[4]),
        .sel    (sel),
        .selb   (selb),
        .strobe (status[0]),
        .flag_p (status[1]),
        .flag_n (status[2]),
        .pix    (pix),
        .valid  (status[8]),
        .busy   (status[9])
    );

    // bit order
    for (genvar bit_index = 0; bit_index < 32; bit_index++) begin : gen_select
        assign select[bit_index]     = sel[bit_index];
        assign select_bar[bit_index] = selb[bit_index];
    end

    for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : gen_pixel
        assign status[3 + bit_index] = pix[bit_index];
    end

endmodule
