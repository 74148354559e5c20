`timescale 1ns/1ps
// dunsar_cosim_top: dunsar_digital (rtl/dunsar_digital.sv) behind one input vector and one output
// vector, for ngspice's d_cosim with Icarus (toolnotes: d_cosim takes one vector each way; the first
// node of an XSPICE vector is the vector's most significant bit). Used by the cosim bench only.
module dunsar_cosim_top (
    input  wire [12:0] in,   // {rst_n, recal, clk, done, d[8:0]}
    output wire [24:0] out   // {cal, biasn, biasp, cal_done, code_valid, trim_a[5:0], trim_b[5:0], code[7:0]}
);
    dunsar_digital u_digital (
        .clk        (in[10]),
        .rst_n      (in[12]),
        .recal      (in[11]),
        .d          (in[8:0]),
        .done       (in[9]),
        .cal        (out[24]),
        .biasn      (out[23]),
        .biasp      (out[22]),
        .cal_done   (out[21]),
        .code_valid (out[20]),
        .trim_a     (out[19:14]),
        .trim_b     (out[13:8]),
        .code       (out[7:0])
    );
endmodule
