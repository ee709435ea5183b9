// tb_ctrl_count: self-checking bench of bobtherm_ctrl (Icarus, -g2012).
//
// clk_ref 50 MHz; fslow from a ring model that runs while en_a is high (random start phase from
// a fixed seed) and is low otherwise. NREF = 100, NSETTLE = 250.
// Checks: power-up with en low and clk_ref stopped; count against the fslow edges counted here
// while the window gate is high (+-1) and against f * NREF / 50 MHz (+-1); window and settle
// lengths; done timing; count held in DONE; timeout on a dead fslow; saturation (a second
// instance with COUNT_W = 8); en dropped in every state; en falling with clk_ref stopping.
// Last line: "<n> passed, <n> failed".

`timescale 1ns/1ps

module tb_ctrl_count;

    localparam int    NREF    = 100;
    localparam int    NSETTLE = 250;
    localparam int    COUNT_W = 13;
    localparam real   TCLK    = 20.0;        // ns, 50 MHz

    // FSM codes of bobtherm_ctrl, for state-targeted en drops.
    localparam logic [2:0] S_OFF = 0, S_SETTLE = 1, S_COUNT = 2, S_STOP = 3, S_MATH = 4, S_DONE = 5;

    // Declaration initial values: no edge at time 0, so the DUT's flops start X (power-up).
    logic clk_ref = 1'b0;
    logic en      = 1'b0;
    logic clk_run = 1'b0;
    logic fslow   = 1'b0;
    logic fslow2  = 1'b0;

    logic               en_a, done, en_a2, done2;
    logic [COUNT_W-1:0] count;
    logic [7:0]         count2;
    logic [11:0]        code, code2;

    bobtherm_ctrl #(.NREF(NREF), .NSETTLE(NSETTLE)) dut (
        .clk_ref(clk_ref), .en(en), .trim_n25('0), .trim_gain('0), .fslow(fslow),
        .en_a(en_a), .count(count), .code(code), .done(done));

    // Saturation: 8-bit count, fed 150 MHz (300 edges in the window) -> must hold 255.
    bobtherm_ctrl #(.NREF(NREF), .NSETTLE(NSETTLE), .COUNT_W(8)) dut_sat (
        .clk_ref(clk_ref), .en(en), .trim_n25('0), .trim_gain('0), .fslow(fslow2),
        .en_a(en_a2), .count(count2), .code(code2), .done(done2));

    integer seed = 20251223;
    integer n_pass = 0, n_fail = 0, x_outputs = 0;
    bit     watch_x = 0;
    real    f_mhz = 50.0;                    // ring model frequency
    bit     dead  = 0;                       // ring model stuck low
    int     die_after = -1;                  // ring model stops after this many periods (-1: never)
    real    done_max_us = 0.0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic real urand(input real lo, input real hi);
        urand = lo + (hi - lo) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    // ------------------------------------------------------------ clock, ring models

    always #(TCLK / 2) if (clk_run) clk_ref = ~clk_ref;

    // Ring model: starts at a random phase after en_a rises, runs while en_a is high, low when off.
    initial forever begin
        int n;
        fslow = 1'b0;
        wait (en_a === 1'b1);
        #(urand(0.5, 1000.0 / f_mhz));
        n = 0;
        while (en_a === 1'b1 && !dead && n != die_after) begin
            fslow = 1'b1; #(500.0 / f_mhz);
            fslow = 1'b0; #(500.0 / f_mhz);
            n++;
        end
        wait (en_a !== 1'b1);
    end

    initial forever begin
        fslow2 = 1'b0;
        wait (en_a2 === 1'b1);
        #(urand(0.5, 6.0));
        while (en_a2 === 1'b1) begin
            fslow2 = 1'b1; #(500.0 / 150.0);
            fslow2 = 1'b0; #(500.0 / 150.0);
        end
        wait (en_a2 !== 1'b1);
    end

    // ------------------------------------------------------------ observers

    integer ref_edges = 0;                   // fslow edges while the window gate is high
    always @(posedge fslow) if (dut.gate === 1'b1) ref_edges++;

    realtime t_en, t_ena_r, t_ena_f, t_gate_r, t_gate_f, t_done;
    always @(posedge en_a)     t_ena_r  = $realtime;
    always @(negedge en_a)     t_ena_f  = $realtime;
    always @(posedge dut.gate) t_gate_r = $realtime;
    always @(negedge dut.gate) t_gate_f = $realtime;
    always @(posedge done)     t_done   = $realtime;

    always @(en_a or done or count or code)
        if (watch_x && ^{en_a, done, count, code} === 1'bx) begin
            x_outputs++;
            $display("X on an output at %0.3f ns", $realtime);
        end

    // ------------------------------------------------------------ tasks

    // Wait for done (or give up after n clk_ref cycles).
    task automatic wait_done(input int n);
        for (int i = 0; i < n && done !== 1'b1; i++) @(posedge clk_ref);
        #1;
    endtask

    // One full conversion at f (MHz), en raised at a random phase; checks everything.
    // die: ring periods before the ring stops (-1: never); is_dead: stopped all along or early.
    task automatic convert(input real f, input bit is_dead, input int die = -1);
        real p, lat, ideal;
        logic [COUNT_W-1:0] held;
        f_mhz = f; p = 1000.0 / f;
        die_after = die; dead = is_dead && die < 0;
        ref_edges = 0;
        #(urand(0.0, TCLK));
        en = 1'b1; t_en = $realtime;
        wait_done(3 + NSETTLE + NREF + 100);
        check(done === 1'b1, $sformatf("f=%0.1f: done rose", f));
        check(t_ena_r - t_en > 2 * TCLK && t_ena_r - t_en <= 3 * TCLK,
              $sformatf("f=%0.1f: en_a rose %0.3f ns after en", f, t_ena_r - t_en));
        check(t_gate_r - t_ena_r == NSETTLE * TCLK,
              $sformatf("f=%0.1f: settle %0.3f ns", f, t_gate_r - t_ena_r));
        check(t_gate_f - t_gate_r == NREF * TCLK,
              $sformatf("f=%0.1f: window %0.3f ns", f, t_gate_f - t_gate_r));
        check(t_ena_f == t_done, $sformatf("f=%0.1f: en_a falls with done", f));
        lat = t_done - t_gate_f;
        if (is_dead) begin
            check(lat >= 64 * TCLK && lat <= 67 * TCLK,
                  $sformatf("dead: done %0.3f ns after the window (timeout)", lat));
            check(count === '0, $sformatf("dead: count %0d", count));
            check(code === 12'h800, $sformatf("dead: code %0h", code));
            if (die < 0) $display("fslow dead:                   count=%0d code=%0d timeout after %0.1f cycles",
                                  count, $signed(code), lat / TCLK);
            else         $display("fslow dead after %4d periods: count=%0d code=%0d timeout after %0.1f cycles",
                                  die, count, $signed(code), lat / TCLK);
        end else begin
            ideal = f * NREF / 50.0;
            check(lat > 2 * TCLK && lat <= 3 * p + 5 * TCLK,
                  $sformatf("f=%0.1f: done %0.3f ns after the window", f, lat));
            check(count >= ref_edges - 1 && count <= ref_edges + 1,
                  $sformatf("f=%0.1f: count %0d, edges in window %0d", f, count, ref_edges));
            check(count >= ideal - 1.0 && count <= ideal + 1.0,
                  $sformatf("f=%0.1f: count %0d, ideal %0.2f", f, count, ideal));
            check(code === 12'h000, $sformatf("f=%0.1f: code %0h (placeholder 0)", f, code));
            check(count2 === 8'hFF, $sformatf("saturation: count %0d (COUNT_W = 8)", count2));
            $display("fslow %6.1f MHz: count=%0d edges_in_window=%0d ideal=%0.2f done %0.2f us after en (%0.1f cycles after the window)",
                     f, count, ref_edges, ideal, (t_done - t_en) / 1000.0, lat / TCLK);
            if ((t_done - t_en) / 1000.0 > done_max_us) done_max_us = (t_done - t_en) / 1000.0;
        end
        // DONE holds: rings off, count kept while the fslow domain is cleared.
        held = count;
        repeat (40) @(posedge clk_ref);
        #1;
        check(done === 1'b1 && en_a === 1'b0 && count === held && fslow === 1'b0,
              $sformatf("f=%0.1f: DONE held (done=%b en_a=%b count=%0d)", f, done, en_a, count));
        check(dut.fcnt === '0, "DONE: fslow domain cleared by en_a low");
        #(urand(0.0, TCLK));
        en = 1'b0;
        #0.1;
        check(done === 1'b0 && en_a === 1'b0 && count === '0, "en low after DONE clears done");
        repeat (5) @(posedge clk_ref);
        dead = 0; die_after = -1;
    endtask

    // en dropped while the FSM is in state s; then a full conversion must still work.
    task automatic drop_in(input logic [2:0] s, input string name);
        int n;
        f_mhz = 20.0;
        #(urand(0.0, TCLK));
        en = 1'b1;
        n = 0;
        // rst_n high: OFF means the one cycle after the reset release, not the reset itself.
        while (!(dut.state === s && dut.rst_n === 1'b1) && n < 1000) begin
            @(posedge clk_ref); #0.1; n++;
        end
        check(dut.state === s, {"reached ", name});
        // Within the cycle (MATH lasts one), or deep inside the longer states.
        if (s == S_SETTLE || s == S_COUNT) repeat (17) @(posedge clk_ref);
        #(urand(0.5, TCLK - 2.0));
        check(dut.state === s, {"still in ", name});
        en = 1'b0;
        #0.1;
        check(en_a === 1'b0 && done === 1'b0 && dut.state === S_OFF,
              {"en dropped in ", name, ": en_a, done low, FSM in OFF at once"});
        repeat (30) @(posedge clk_ref);
        check(done === 1'b0 && en_a === 1'b0 && dut.fcnt === '0,
              {"en dropped in ", name, ": no done, fslow domain cleared"});
        convert(20.0, 0);
    endtask

    // ------------------------------------------------------------ sequence

    initial begin
        // 1. VDD up, en low, clk_ref stopped: flops X, en alone must hold en_a and done low.
        #50;
        $display("power-up: internal state %b (x = flops unknown), en_a=%b done=%b",
                 dut.state, en_a, done);
        check(en_a === 1'b0 && done === 1'b0, "power-up, clk_ref stopped: en_a = 0, done = 0");
        #950;
        check(en_a === 1'b0 && done === 1'b0, "power-up, 1 us later: en_a = 0, done = 0");
        // clk_ref starts with en still low: the first edge clears every flop.
        clk_run = 1'b1;
        repeat (3) @(posedge clk_ref);
        #1;
        check(^{dut.state, dut.timer, dut.en_a_q, dut.gate, dut.done_q, count, code,
                dut.fcnt, dut.stopped, dut.gate_s2} !== 1'bx,
              "clk_ref running with en low: no flop left unknown");
        watch_x = 1;

        // 2. Counting at several frequencies, random phase.
        convert(10.0, 0);
        convert(20.0, 0);
        convert(37.0, 0);
        convert(56.0, 0);
        convert(150.0, 0);
        convert(37.0, 0);                     // same f, other phase
        convert(37.3, 0);                     // non-integer count: +-1 by phase
        // 3. Dead fslow: timeout, count 0, code -2048.
        convert(37.0, 1);
        convert(37.0, 1, 100);                // stops in SETTLE, after its reset release
        convert(37.0, 1, 220);                // stops inside the window (185 + 37 periods)

        // 4. en dropped in every state (OFF: the cycle after the reset release).
        drop_in(S_OFF,    "OFF");
        drop_in(S_SETTLE, "SETTLE");
        drop_in(S_COUNT,  "COUNT");
        drop_in(S_STOP,   "STOP");
        drop_in(S_MATH,   "MATH");
        drop_in(S_DONE,   "DONE");

        // 5. en falls in COUNT while clk_ref stops at the same time.
        f_mhz = 56.0;
        en = 1'b1;
        wait (dut.state === S_COUNT);
        repeat (20) @(posedge clk_ref);
        #3;
        en = 1'b0; clk_run = 1'b0;
        #0.1;
        check(en_a === 1'b0 && done === 1'b0, "en low + clk_ref stopped in COUNT: en_a low at once");
        #2000;
        check(en_a === 1'b0 && done === 1'b0 && dut.fcnt === '0 && dut.state === S_OFF,
              "clk_ref stopped 2 us: en_a, done low, FSM in OFF, fslow domain cleared");
        clk_run = 1'b1;
        repeat (5) @(posedge clk_ref);
        convert(56.0, 0);

        check(x_outputs == 0, $sformatf("x_outputs = %0d", x_outputs));
        $display("done_us (max, NREF = %0d) = %0.3f", NREF, done_max_us);
        $display("x_outputs = %0d", x_outputs);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish(0);
    end

    // Guard: a hung bench fails instead of running on (simulated time, not wall time).
    initial begin
        #2ms;
        $display("FAIL: bench hung");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish(0);
    end

endmodule
