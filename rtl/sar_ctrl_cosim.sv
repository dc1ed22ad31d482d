// ==========================================================================
// sar_ctrl_cosim.sv    one-vector wrapper of sar_ctrl for d_cosim
// ==========================================================================

// The d_cosim instance lists the vector MSB first, so its port k is bit
// (width - 1 - k). The bits are assigned as follows.
//
//   in     signal        out      signal
//   ----   -----------   ------   -----------
//   4      clk           25       trk
//   3      start         24       park
//   2      pd            23       ckc
//   1      comp_p        22:16    en[6:0]
//   0      comp_n        15:9     dir[6:0]
//                        8:1      d[7:0]
//                        0        eoc
module sar_ctrl_cosim (
    input  logic [4:0]  in,
    output logic [25:0] out
);

    sar_ctrl controller (
        .clk    (in[4]),
        .start  (in[3]),
        .pd     (in[2]),
        .comp_p (in[1]),
        .comp_n (in[0]),
        .trk    (out[25]),
        .park   (out[24]),
        .ckc    (out[23]),
        .en     (out[22:16]),
        .dir    (out[15:9]),
        .d      (out[8:1]),
        .eoc    (out[0])
    );

endmodule
