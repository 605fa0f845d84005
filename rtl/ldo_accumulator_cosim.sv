// Accumulator wrapper for ngspice d_cosim under Icarus

`timescale 1ns / 1ps

// Vector layout
//
// The d_cosim instance lists each port's nodes most significant bit first, and
// the ports follow one another in the order below. The Icarus shim keeps one
// 32-bit word per port (wider ports come out as zeros or crash ngspice), so
// dout is cut into 32-bit banks. Read as one list, the output nodes are
// code7..code0, fine6..fine0 and then on255..on0, the same order as
// dout[270:0].
//
//   din[13]      clk
//   din[12]      rst_n
//   din[11]      above
//   din[10]      below
//   din[9]       far_above
//   din[8]       far_below
//   din[7:0]     preset[7:0]
//
//   dout_code    code[7:0]         dout[270:263]
//   dout_fine    fine[6:0]         dout[262:256]
//   dout_bank7   unit_on[255:224]  dout[255:224]
//   ...
//   dout_bank0   unit_on[31:0]     dout[31:0]

module ldo_accumulator_cosim (
    input  wire [13:0] din,
    output wire [7:0]  dout_code,
    output wire [6:0]  dout_fine,
    output wire [31:0] dout_bank7,
    output wire [31:0] dout_bank6,
    output wire [31:0] dout_bank5,
    output wire [31:0] dout_bank4,
    output wire [31:0] dout_bank3,
    output wire [31:0] dout_bank2,
    output wire [31:0] dout_bank1,
    output wire [31:0] dout_bank0
);

    wire [270:0] dout;

    logic       clk_in = 1'b0;
    logic       rst_n_in = 1'b1;
    logic       clearing = 1'b0;
    logic       started = 1'b0;

    // Power-up clear
    // The ngspice shim writes 0 to every input before our processes wait on
    // them, so an X to 0 step on clk or rst_n at time zero may or may not count
    // as a falling edge. We keep the accumulator's clk low and its rst_n high
    // until 1 ps, pull rst_n low for 1 ps, and only then follow din. The clear
    // at 1 ps always lands, so the outputs are known from the start whatever
    // the bench drives, and a held-low clk cannot make a spurious falling edge.
    initial begin
        #0.001 clearing = 1'b1;
        #0.001 begin
            clearing = 1'b0;
            started = 1'b1;
        end
    end

    // Input conditioning
    // An unknown clk or rst_n bit is taken as 0, so it can neither clock
    // the flops nor release the reset.
    always @* begin
        clk_in = started && din[13] === 1'b1;
        rst_n_in = started ? din[12] === 1'b1 : !clearing;
    end

    ldo_accumulator accumulator (
        .clk       (clk_in),
        .rst_n     (rst_n_in),
        .above     (din[11]),
        .below     (din[10]),
        .far_above (din[9]),
        .far_below (din[8]),
        .preset    (din[7:0]),
        .code      (dout[270:263]),
        .fine      (dout[262:256]),
        .unit_on   (dout[255:0])
    );

    assign {dout_code, dout_fine, dout_bank7, dout_bank6, dout_bank5, dout_bank4,
            dout_bank3, dout_bank2, dout_bank1, dout_bank0} = dout;

endmodule
