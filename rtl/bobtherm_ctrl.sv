// bobtherm_ctrl: conversion controller of the bobtherm temperature sensor.
//
// One conversion per enable:
//   OFF -> SETTLE (NSETTLE clk_ref cycles, en_a high) -> COUNT (window gate high for exactly
//   NREF clk_ref cycles; fslow edges counted while the gate, synchronised to fslow, is high)
//   -> STOP (wait for the fslow domain's "stopped" flag, timeout TIMEOUT cycles)
//   -> MATH -> DONE (en_a low, done high, count held until en falls).
//
// Clock and reset domains:
//   clk_ref  reset asserted asynchronously by en low, released after two clk_ref flops.
//   fslow    reset asserted asynchronously by en_a low (the FSM's flop), released after two fslow
//            flops. fslow is low while the rings are off, so this domain only clocks while en_a
//            is high.
// Crossings:
//   gate     clk_ref flop -> two-flop synchroniser in fslow.
//   stopped  fslow flop   -> two-flop synchroniser in clk_ref.
//   fcnt     multi-bit, sampled in clk_ref only after the synchronised "stopped" flag says it no
//            longer changes (qualifier crossing, no Gray code needed).
//
// en_a and done are ANDed with en: en low forces them low by itself, also in simulation when the
// flops start unknown and en never had a falling edge (power-up with en low, clk_ref stopped).
// The flops themselves are cleared by the asynchronous resets above.

`timescale 1ns/1ps

module bobtherm_ctrl #(
    parameter int NREF    = 1000, // window, clk_ref cycles: 20 us at 50 MHz (100 in the whole-circuit run)
    parameter int NSETTLE = 250,  // settle, clk_ref cycles: 5 us, the loop's settle_time
    parameter int COUNT_W = 13,   // up to 8191: above 1.5 x the largest count, 125 MHz x 20 us = 2500
    parameter int GAIN_W  = 16    // trim_gain width, used by the trim arithmetic (not built yet)
) (
    input  logic               clk_ref,   // 50 MHz reference
    input  logic               en,        // asynchronous: high converts once, low powers down
    input  logic [COUNT_W+2:0] trim_n25,  // static trim word, unused until MATH is built
    input  logic [GAIN_W-1:0]  trim_gain, // static trim word, unused until MATH is built
    input  logic               fslow,     // level-shifted f_slow, low when the rings are off
    output logic               en_a,      // to the analog: rings and bias on
    output logic [COUNT_W-1:0] count,     // fslow edges in the window; saturates at all ones
    output logic [11:0]        code,      // temperature, 1/16 C, two's complement; -2048 = dead
    output logic               done       // high from the end of the conversion until en falls
);

    localparam int TIMEOUT = 64; // STOP wait, clk_ref cycles; the handshake needs <= 20 at 25 MHz

    // Down-counter for SETTLE, COUNT and STOP: wide enough for the longest of the three.
    localparam int TMAX = (NSETTLE > NREF) ? ((NSETTLE > TIMEOUT) ? NSETTLE : TIMEOUT)
                                           : ((NREF > TIMEOUT) ? NREF : TIMEOUT);
    localparam int TW   = $clog2(TMAX + 1);

    localparam logic [2:0] S_OFF    = 3'd0;
    localparam logic [2:0] S_SETTLE = 3'd1;
    localparam logic [2:0] S_COUNT  = 3'd2;
    localparam logic [2:0] S_STOP   = 3'd3;
    localparam logic [2:0] S_MATH   = 3'd4;
    localparam logic [2:0] S_DONE   = 3'd5;

    localparam logic [11:0] CODE_DEAD = 12'h800; // -2048: f_slow never stopped (no rings)

    // Placeholder: trim_n25 and trim_gain are not read yet. MATH will compute
    // code = 16 * T from count, trim_n25 and trim_gain (architecture section 5); until then
    // code is 0 after a good conversion and CODE_DEAD after a timeout.

    // ---------------------------------------------------------------- clk_ref domain

    // Reset synchroniser: asynchronous assert by en low, release two clk_ref edges later.
    logic [1:0] rst_sync;
    always_ff @(posedge clk_ref or negedge en)
        if (!en) rst_sync <= 2'b00;
        else     rst_sync <= {rst_sync[0], 1'b1};

    logic rst_n;
    assign rst_n = rst_sync[1];

    logic stopped;           // fslow domain flag (below)
    logic [COUNT_W-1:0] fcnt; // fslow domain counter (below)

    // "stopped" synchroniser into clk_ref.
    logic stop_s1, stop_s2;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {stop_s2, stop_s1} <= 2'b00;
        else        {stop_s2, stop_s1} <= {stop_s1, stopped};

    logic [2:0]         state;
    logic [TW-1:0]      timer;
    logic               en_a_q;  // analog enable, a flop: no decode glitches on en_a
    logic               gate;    // counting window, a flop: it crosses into fslow
    logic               done_q;
    logic [COUNT_W-1:0] count_q;
    logic [11:0]        code_q;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state   <= S_OFF;
            timer   <= '0;
            en_a_q  <= 1'b0;
            gate    <= 1'b0;
            done_q  <= 1'b0;
            count_q <= '0;
            code_q  <= '0;
        end else begin
            case (state)
                S_OFF: begin                      // first cycle after the reset release
                    state  <= S_SETTLE;
                    en_a_q <= 1'b1;
                    timer  <= TW'(NSETTLE - 1);
                end
                S_SETTLE:
                    if (timer == '0) begin        // NSETTLE cycles after en_a rose
                        state <= S_COUNT;
                        gate  <= 1'b1;
                        timer <= TW'(NREF - 1);
                    end else
                        timer <= timer - 1'b1;
                S_COUNT:
                    if (timer == '0) begin        // gate was high for exactly NREF cycles
                        state <= S_STOP;
                        gate  <= 1'b0;
                        timer <= TW'(TIMEOUT - 1);
                    end else
                        timer <= timer - 1'b1;
                S_STOP:
                    if (stop_s2) begin            // fcnt no longer changes: sample it
                        state   <= S_MATH;
                        count_q <= fcnt;
                    end else if (timer == '0) begin // fslow dead or stuck
                        state   <= S_MATH;
                        count_q <= '0;
                        code_q  <= CODE_DEAD;
                    end else
                        timer <= timer - 1'b1;
                S_MATH: begin                     // placeholder: trim arithmetic not built yet
                    state  <= S_DONE;
                    en_a_q <= 1'b0;               // rings off; count_q already holds the count
                    done_q <= 1'b1;
                end
                S_DONE: ;                         // held until en falls (asynchronous reset)
                default: state <= S_OFF;          // unused codes 6, 7
            endcase
        end

    // ---------------------------------------------------------------- fslow domain

    // Reset synchroniser: asynchronous assert by en_a low, release two fslow edges later
    // (the rings start at en_a; the window opens NSETTLE cycles after that).
    logic [1:0] frst_sync;
    always_ff @(posedge fslow or negedge en_a_q)
        if (!en_a_q) frst_sync <= 2'b00;
        else         frst_sync <= {frst_sync[0], 1'b1};

    logic frst_n;
    assign frst_n = frst_sync[1];

    // Gate synchroniser into fslow.
    logic gate_s1, gate_s2;
    always_ff @(posedge fslow or negedge frst_n)
        if (!frst_n) {gate_s2, gate_s1} <= 2'b00;
        else         {gate_s2, gate_s1} <= {gate_s1, gate};

    // Counter: counts fslow edges while gate_s2 is high, saturates at all ones.
    // armed: the gate has been seen open; stopped: it has closed again, fcnt is final.
    logic armed;
    always_ff @(posedge fslow or negedge frst_n)
        if (!frst_n) begin
            fcnt    <= '0;
            armed   <= 1'b0;
            stopped <= 1'b0;
        end else begin
            if (gate_s2 && !(&fcnt)) fcnt <= fcnt + 1'b1;
            if (gate_s2) armed <= 1'b1;
            stopped <= armed & ~gate_s2;
        end

    // ---------------------------------------------------------------- outputs

    assign en_a  = en_a_q & en;
    assign done  = done_q & en;
    assign count = count_q;
    assign code  = code_q;

endmodule
