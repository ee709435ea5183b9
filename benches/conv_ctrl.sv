// conv_ctrl: the bench conv's view of the controller in ngspice's d_cosim. It is
// rtl/bobtherm_ctrl.sv itself, with one output more for the bench: gate, the controller's own
// counting window (the clk_ref-domain flop that opens and closes it), so that the conversion's
// post counts RO2's edges over the window the controller used (benches/post/conv.py), whatever
// en did before it. Bench only: the product's ports are bobtherm_ctrl's.
`timescale 1ns/1ps

module conv_ctrl #(
    parameter int NREF    = 100,
    parameter int NSETTLE = 100
) (
    input  logic        clk_ref,
    input  logic        en,
    input  logic [15:0] trim_n25,
    input  logic [15:0] trim_gain,
    input  logic        trim_win,
    input  logic        fslow,
    output logic        en_a,
    output logic [12:0] count,
    output logic [2:0]  count_frac,
    output logic [11:0] code,
    output logic        done,
    output logic        gate
);
    bobtherm_ctrl #(.NREF(NREF), .NSETTLE(NSETTLE)) u (
        .clk_ref, .en, .trim_n25, .trim_gain, .trim_win, .fslow,
        .en_a, .count, .count_frac, .code, .done
    );
    assign gate = u.gate;
endmodule
