// tb_ctrl: self-checking bench of bobtherm_ctrl (Icarus, -g2012), the bench "ctrl" of the sign-off.
//
// clk_ref 50 MHz; fslow from a ring model that runs while en_a is high (random start phase from a
// fixed seed) and is low otherwise. Instances:
//   dut      NREF = 100, NSETTLE = 250: the counting path, the trim window, the code.
//   dut_sat  the same with COUNT_W = 8, fed 150 MHz: the count saturates (300 edges, 2400 in the
//            trim window).
//   dut_k    the product's NREF = 1000, NSETTLE = 250: codes, the trim window, and done_us (enable
//            to done, the row wake_time).
//   u_math   the MATH block alone on its own clock: every M vector of vectors.txt.
// Expected codes: tests/ctrl/vectors.txt, made by tests/ctrl/make_vectors.py from the integer
// transfer of trim/transfer.py (the fixed point is checked against the P line). A conversion's
// count may differ from f * NREF / 50 MHz by one either way (phase): the C line holds the codes
// of the ideal count +-2, and the code must be the one of the count the controller gave.
// Checks, from power-up: en low and clk_ref stopped (outputs known and low); count against the
// fslow edges counted here while the window gate is high (+-1) and against the ideal count (+-1),
// in the NREF and the 8 x NREF window; window, settle and MATH lengths; done timing; count and code
// held in DONE; timeout on a dead fslow (code -2048), also in the trim window; saturation of the
// count and of the code (extreme trim words); en dropped in every state; en falling with clk_ref
// stopping; every C line used.
// Any unknown value on an output of dut, dut_sat or dut_k, sampled every 5 ns from 1 ns and at
// every change, counts in x_outputs.
// Last lines: "fail_count = N", "x_outputs = N", "done_us = X", "<n> passed, <n> failed".

`timescale 1ns/1ps

module tb_ctrl;

    localparam int    NREF        = 100;
    localparam int    NREF_K      = 1000;
    localparam int    NSETTLE     = 250;
    localparam int    COUNT_W     = 13;
    localparam int    MATH_CYCLES = 31;      // bobtherm_ctrl_math: GAIN_W + XW + 2
    localparam real   TCLK        = 20.0;    // ns, 50 MHz

    // FSM codes of bobtherm_ctrl, for state-targeted en drops.
    localparam logic [2:0] S_OFF = 0, S_SETTLE = 1, S_COUNT = 2, S_STOP = 3, S_MATH = 4, S_DONE = 5;

    // Declaration initial values: no edge at time 0, so the DUT's flops start X (power-up).
    logic clk_ref = 1'b0;
    logic en      = 1'b0;
    logic en_k    = 1'b0;
    logic clk_run = 1'b0;
    logic fslow   = 1'b0;
    logic fslow2  = 1'b0;
    logic fslow_k = 1'b0;

    // Trim words and window of dut and dut_k (static during a conversion).
    logic [COUNT_W+2:0] n25_w  = '0, n25_k  = '0;
    logic [15:0]        gain_w = '0, gain_k = '0;
    logic               win_w  = 1'b0, win_k = 1'b0;

    logic               en_a, done, en_a2, done2, en_ak, done_k;
    logic [COUNT_W-1:0] count, count_k;
    logic [7:0]         count2;
    logic [2:0]         frac, frac2, frac_k;
    logic [11:0]        code, code2, code_k;

    bobtherm_ctrl #(.NREF(NREF), .NSETTLE(NSETTLE)) dut (
        .clk_ref(clk_ref), .en(en), .trim_n25(n25_w), .trim_gain(gain_w), .trim_win(win_w),
        .fslow(fslow), .en_a(en_a), .count(count), .count_frac(frac), .code(code), .done(done));

    // Saturation: 8-bit count, fed 150 MHz (300 edges in the window) -> must hold 255.
    bobtherm_ctrl #(.NREF(NREF), .NSETTLE(NSETTLE), .COUNT_W(8)) dut_sat (
        .clk_ref(clk_ref), .en(en), .trim_n25(11'd1000), .trim_gain(16'd3000), .trim_win(win_w),
        .fslow(fslow2), .en_a(en_a2), .count(count2), .count_frac(frac2), .code(code2),
        .done(done2));

    bobtherm_ctrl #(.NREF(NREF_K), .NSETTLE(NSETTLE)) dut_k (
        .clk_ref(clk_ref), .en(en_k), .trim_n25(n25_k), .trim_gain(gain_k), .trim_win(win_k),
        .fslow(fslow_k), .en_a(en_ak), .count(count_k), .count_frac(frac_k), .code(code_k),
        .done(done_k));

    integer seed = 20251223;
    integer n_pass = 0, n_fail = 0, x_outputs = 0;
    real    f_mhz = 50.0;                    // ring model frequency of dut
    real    f_k   = 50.0;                    // ring model frequency of dut_k
    bit     dead  = 0;                       // ring model stuck low
    int     die_after = -1;                  // ring model stops after this many periods (-1: never)
    real    done_max_us = -1.0;              // enable to done at NREF_K, worst case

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

    // ------------------------------------------------------------ vectors (tests/ctrl/vectors.txt)

    localparam int MMAX = 8192, CMAX = 64, SMAX = 4;
    int     p_gs = -1, p_ks = -1, p_k2q = 0, p_xw = -1;
    int     m_n = 0;
    int     m_win[MMAX], m_cnt[MMAX], m_n25[MMAX], m_gain[MMAX], m_code[MMAX];
    int     c_n = 0;
    int     c_nref[CMAX], c_win[CMAX], c_fkhz[CMAX], c_n25[CMAX], c_gain[CMAX], c_nlo[CMAX];
    int     c_code[5 * CMAX];            // codes of counts nlo .. nlo + 4
    int     c_used[CMAX];
    int     s_n = 0;
    int     s_win[SMAX], s_n25[SMAX], s_gain[SMAX], s_code[SMAX];
    bit     vectors_read = 0;

    task automatic read_vectors();
        string path;
        int fd, r, k0, k1, k2, k3, k4;
        reg [8*8-1:0]     tag;
        reg [8*1024-1:0]  rest;
        if (!$value$plusargs("vectors=%s", path)) path = "tests/ctrl/vectors.txt";
        fd = $fopen(path, "r");
        if (fd == 0) begin
            check(0, {"vectors: cannot open ", path});
            return;
        end
        while (!$feof(fd)) begin
            tag = 0;
            r = $fscanf(fd, "%s", tag);
            if (r != 1) break;
            if (tag == "#") r = $fgets(rest, fd);
            else if (tag == "P") r = $fscanf(fd, "%d %d %d %d", p_gs, p_ks, p_k2q, p_xw);
            else if (tag == "M" && m_n < MMAX) begin
                r = $fscanf(fd, "%d %d %d %d %d", m_win[m_n], m_cnt[m_n], m_n25[m_n], m_gain[m_n],
                            m_code[m_n]);
                m_n++;
            end else if (tag == "C" && c_n < CMAX) begin
                r = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d", c_nref[c_n], c_win[c_n],
                            c_fkhz[c_n], c_n25[c_n], c_gain[c_n], c_nlo[c_n], k0, k1, k2, k3, k4);
                c_code[5 * c_n] = k0; c_code[5 * c_n + 1] = k1; c_code[5 * c_n + 2] = k2;
                c_code[5 * c_n + 3] = k3; c_code[5 * c_n + 4] = k4;
                c_used[c_n] = 0;
                c_n++;
            end else if (tag == "S" && s_n < SMAX) begin
                r = $fscanf(fd, "%d %d %d %d", s_win[s_n], s_n25[s_n], s_gain[s_n], s_code[s_n]);
                s_n++;
            end else begin
                check(0, $sformatf("vectors: unknown line or too many lines (tag %0s)", tag));
                r = $fgets(rest, fd);
            end
        end
        $fclose(fd);
        $display("vectors: %0s: %0d M, %0d C, %0d S lines", path, m_n, c_n, s_n);
        check(m_n > 1000 && c_n > 10 && s_n == 2, "vectors: file complete");
        check(p_gs == dut.u_math.GS && p_ks == dut.u_math.KS && p_k2q == dut.u_math.K2Q &&
              p_xw == dut.u_math.XW,
              $sformatf("fixed point: RTL GS=%0d KS=%0d K2Q=%0d XW=%0d, transfer.py %0d %0d %0d %0d",
                        dut.u_math.GS, dut.u_math.KS, dut.u_math.K2Q, dut.u_math.XW,
                        p_gs, p_ks, p_k2q, p_xw));
        vectors_read = 1;
    endtask

    // Expected code of a conversion: the C line of (nref, win, f, words), at count n.
    task automatic expect_code(input int nref, input bit win, input real f, input int n25,
                               input int gain, input int n, output int code_x, output bit found);
        int fk;
        fk = $rtoi(f * 1000.0 + 0.5);
        found = 0; code_x = 0;
        for (int i = 0; i < c_n; i++)
            if (c_nref[i] == nref && c_win[i] == win && c_fkhz[i] == fk && c_n25[i] == n25 &&
                c_gain[i] == gain) begin
                c_used[i]++;
                if (n >= c_nlo[i] && n <= c_nlo[i] + 4) begin
                    found = 1;
                    code_x = c_code[5 * i + n - c_nlo[i]];
                end
            end
    endtask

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

    initial forever begin
        fslow_k = 1'b0;
        wait (en_ak === 1'b1);
        #(urand(0.5, 1000.0 / f_k));
        while (en_ak === 1'b1) begin
            fslow_k = 1'b1; #(500.0 / f_k);
            fslow_k = 1'b0; #(500.0 / f_k);
        end
        wait (en_ak !== 1'b1);
    end

    // ------------------------------------------------------------ observers

    integer ref_edges = 0, ref_edges_k = 0;  // fslow edges while the window gate is high
    always @(posedge fslow)   if (dut.gate === 1'b1)   ref_edges++;
    always @(posedge fslow_k) if (dut_k.gate === 1'b1) ref_edges_k++;

    realtime t_en, t_ena_r, t_ena_f, t_gate_r, t_gate_f, t_math, t_done;
    always @(posedge en_a)     t_ena_r  = $realtime;
    always @(negedge en_a)     t_ena_f  = $realtime;
    always @(posedge dut.gate) t_gate_r = $realtime;
    always @(negedge dut.gate) t_gate_f = $realtime;
    always @(posedge done)     t_done   = $realtime;
    always @(dut.state) if (dut.state === S_MATH && dut.rst_n === 1'b1) t_math = $realtime;

    realtime t_en_k, t_gate_rk, t_gate_fk, t_math_k, t_done_k;
    always @(posedge dut_k.gate) t_gate_rk = $realtime;
    always @(negedge dut_k.gate) t_gate_fk = $realtime;
    always @(posedge done_k)     t_done_k  = $realtime;
    always @(dut_k.state) if (dut_k.state === S_MATH && dut_k.rst_n === 1'b1) t_math_k = $realtime;

    // Unknown outputs, from power-up: sampled, and at every change.
    task automatic x_check(input string when);
        if (^{en_a, done, count, frac, code} === 1'bx ||
            ^{en_a2, done2, count2, frac2, code2} === 1'bx ||
            ^{en_ak, done_k, count_k, frac_k, code_k} === 1'bx) begin
            x_outputs++;
            if (x_outputs <= 10)
                $display("X on an output at %0.3f ns (%0s): dut %b %b %h %h %h, dut_sat %b %b %h %h %h, dut_k %b %b %h %h %h",
                         $realtime, when, en_a, done, count, frac, code, en_a2, done2, count2,
                         frac2, code2, en_ak, done_k, count_k, frac_k, code_k);
        end
    endtask
    initial begin
        #1;
        forever begin
            x_check("sample");
            #5;
        end
    end
    always @(en_a or done or count or frac or code or en_a2 or done2 or count2 or frac2 or code2 or
             en_ak or done_k or count_k or frac_k or code_k)
        if ($realtime >= 1.0) x_check("change");

    // ------------------------------------------------------------ the MATH block alone

    logic               mclk = 1'b0, mrst_n = 1'b0, mstart = 1'b0, mwin = 1'b0;
    logic [COUNT_W+2:0] mn8 = '0, mn25 = '0;
    logic [15:0]        mgain = '0;
    logic               mfin;
    logic [11:0]        mcode;
    bit                 math_finished = 0;

    bobtherm_ctrl_math #(.COUNT_W(COUNT_W), .GAIN_W(16)) u_math (
        .clk(mclk), .rst_n(mrst_n), .start(mstart), .win8(mwin), .n8(mn8), .trim_n25(mn25),
        .trim_gain(mgain), .fin(mfin), .code(mcode));

    always #1 mclk = ~mclk;                  // 250 MHz: a zero-delay model, only cycles count

    int m_bad = 0, m_cycles;
    initial begin
        wait (vectors_read);
        repeat (2) @(negedge mclk);
        mrst_n = 1'b1;
        for (int i = 0; i < m_n; i++) begin
            @(negedge mclk);
            mwin = m_win[i][0]; mn8 = m_cnt[i]; mn25 = m_n25[i]; mgain = m_gain[i];
            mstart = 1'b1;
            @(negedge mclk);
            mstart = 1'b0;
            mn8 = 'x; mn25 = 'x; mgain = 'x; mwin = 1'bx;   // taken at the start edge only
            m_cycles = 1;
            while (mfin !== 1'b1 && m_cycles < 100) begin
                @(negedge mclk);
                m_cycles++;
            end
            @(negedge mclk);
            if (m_cycles != MATH_CYCLES || $signed(mcode) !== m_code[i]) begin
                m_bad++;
                if (m_bad <= 10)
                    check(0, $sformatf("MATH: win8=%0d n=%0d n25=%0d gain=%0d: code %0d in %0d cycles, expected %0d in %0d",
                                       m_win[i], m_cnt[i], m_n25[i], m_gain[i], $signed(mcode),
                                       m_cycles, m_code[i], MATH_CYCLES));
                else n_fail++;
            end else n_pass++;
        end
        $display("MATH alone: %0d vectors, %0d wrong", m_n, m_bad);
        math_finished = 1;
    end

    // ------------------------------------------------------------ tasks

    // Wait for done (or give up after n clk_ref cycles).
    task automatic wait_done(input int n);
        for (int i = 0; i < n && done !== 1'b1; i++) @(posedge clk_ref);
        #1;
    endtask

    // One full conversion of dut at f (MHz), en raised at a random phase; checks everything.
    // die: ring periods before the ring stops (-1: never); is_dead: stopped all along or early.
    // win: the trim window (8 x NREF). Trim words: n25_w, gain_w.
    task automatic convert(input real f, input bit is_dead, input int die = -1, input bit win = 0);
        real p, lat, ideal;
        int  nwin, n, code_x, sat_code;
        bit  found;
        logic [COUNT_W-1:0] held;
        logic [2:0]  held_f;
        logic [11:0] held_c;
        f_mhz = f; p = 1000.0 / f;
        die_after = die; dead = is_dead && die < 0;
        win_w = win;
        nwin = win ? 8 * NREF : NREF;
        ref_edges = 0;
        #(urand(0.0, TCLK));
        en = 1'b1; t_en = $realtime;
        wait_done(3 + NSETTLE + nwin + 100 + MATH_CYCLES);
        check(done === 1'b1, $sformatf("f=%0.1f win=%0d: done rose", f, win));
        check(t_ena_r - t_en > 2 * TCLK && t_ena_r - t_en <= 3 * TCLK,
              $sformatf("f=%0.1f: en_a rose %0.3f ns after en", f, t_ena_r - t_en));
        check(t_gate_r - t_ena_r == NSETTLE * TCLK,
              $sformatf("f=%0.1f: settle %0.3f ns", f, t_gate_r - t_ena_r));
        check(t_gate_f - t_gate_r == nwin * TCLK,
              $sformatf("f=%0.1f win=%0d: window %0.3f ns", f, win, t_gate_f - t_gate_r));
        check(t_ena_f == t_done, $sformatf("f=%0.1f: en_a falls with done", f));
        lat = t_done - t_gate_f;
        n = win ? {count, frac} : count;
        if (is_dead) begin
            check(lat >= 64 * TCLK && lat <= 67 * TCLK,
                  $sformatf("dead: done %0.3f ns after the window (timeout)", lat));
            check(count === '0 && frac === '0, $sformatf("dead: count %0d.%0d", count, frac));
            check(code === 12'h800, $sformatf("dead: code %0h", code));
            if (die < 0) $display("fslow dead:                   win=%0d count=%0d code=%0d timeout after %0.1f cycles",
                                  win, count, $signed(code), lat / TCLK);
            else         $display("fslow dead after %4d periods: win=%0d count=%0d code=%0d timeout after %0.1f cycles",
                                  die, win, count, $signed(code), lat / TCLK);
        end else begin
            ideal = f * nwin / 50.0;
            check(lat > (2 + MATH_CYCLES) * TCLK && lat <= 3 * p + (5 + MATH_CYCLES) * TCLK,
                  $sformatf("f=%0.1f: done %0.3f ns after the window", f, lat));
            check(t_done - t_math == MATH_CYCLES * TCLK,
                  $sformatf("f=%0.1f: MATH %0.3f ns", f, t_done - t_math));
            check(n >= ref_edges - 1 && n <= ref_edges + 1,
                  $sformatf("f=%0.1f win=%0d: count %0d, edges in window %0d", f, win, n, ref_edges));
            check(n >= ideal - 1.0 && n <= ideal + 1.0,
                  $sformatf("f=%0.1f win=%0d: count %0d, ideal %0.2f", f, win, n, ideal));
            check(win || frac === 3'd0, $sformatf("f=%0.1f: count_frac %0d outside the trim window", f, frac));
            expect_code(NREF, win, f, n25_w, gain_w, n, code_x, found);
            check(found, $sformatf("f=%0.1f win=%0d n25=%0d gain=%0d count %0d: no C line in the vectors",
                                   f, win, n25_w, gain_w, n));
            check(!found || $signed(code) === code_x,
                  $sformatf("f=%0.1f win=%0d count %0d: code %0d, expected %0d", f, win, n,
                            $signed(code), code_x));
            $display("fslow %6.1f MHz win=%0d: count=%0d.%0d edges_in_window=%0d ideal=%0.2f code=%0d (%0.4f C) done %0.2f us after en (%0.1f cycles after the window)",
                     f, win, count, frac, ref_edges, ideal, $signed(code), $signed(code) / 16.0,
                     (t_done - t_en) / 1000.0, lat / TCLK);
        end
        // DONE holds: rings off, count and code kept while the fslow domain is cleared.
        held = count; held_f = frac; held_c = code;
        repeat (40) @(posedge clk_ref);
        #1;
        check(done === 1'b1 && en_a === 1'b0 && count === held && frac === held_f &&
              code === held_c && fslow === 1'b0,
              $sformatf("f=%0.1f: DONE held (done=%b en_a=%b count=%0d code=%0d)", f, done, en_a,
                        count, $signed(code)));
        check(dut.fcnt === '0, "DONE: fslow domain cleared by en_a low");
        // The saturating instance (150 MHz, always alive) is done by now.
        sat_code = 99999;
        for (int i = 0; i < s_n; i++) if (s_win[i] == win) sat_code = s_code[i];
        check(done2 === 1'b1 && count2 === 8'hFF && frac2 === (win ? 3'd7 : 3'd0) &&
              $signed(code2) === sat_code,
              $sformatf("saturation (COUNT_W = 8, win=%0d): done %b count %0d.%0d code %0d, expected 255.%0d code %0d",
                        win, done2, count2, frac2, $signed(code2), win ? 7 : 0, sat_code));
        #(urand(0.0, TCLK));
        en = 1'b0;
        #0.1;
        check(done === 1'b0 && en_a === 1'b0 && count === '0 && frac === '0 && code === '0,
              "en low after DONE clears done, count and code");
        repeat (5) @(posedge clk_ref);
        dead = 0; die_after = -1; win_w = 1'b0;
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
        // Within the cycle (OFF lasts one), or deep inside the longer states.
        if (s == S_SETTLE || s == S_COUNT || s == S_MATH) repeat (17) @(posedge clk_ref);
        #(urand(0.5, TCLK - 2.0));
        check(dut.state === s, {"still in ", name});
        en = 1'b0;
        #0.1;
        check(en_a === 1'b0 && done === 1'b0 && dut.state === S_OFF && count === '0 && code === '0,
              {"en dropped in ", name, ": en_a, done, count, code low, FSM in OFF at once"});
        repeat (30) @(posedge clk_ref);
        check(done === 1'b0 && en_a === 1'b0 && dut.fcnt === '0,
              {"en dropped in ", name, ": no done, fslow domain cleared"});
        convert(20.0, 0);
    endtask

    // One conversion of dut_k (NREF = 1000) at f: window, MATH, count, code; enable to done.
    task automatic convert_k(input real f, input bit win = 0);
        int  nwin, n, code_x;
        bit  found;
        real ideal, us;
        f_k = f; win_k = win;
        nwin = win ? 8 * NREF_K : NREF_K;
        ref_edges_k = 0;
        #(urand(0.0, TCLK));
        en_k = 1'b1; t_en_k = $realtime;
        for (int i = 0; i < 3 + NSETTLE + nwin + 100 + MATH_CYCLES && done_k !== 1'b1; i++)
            @(posedge clk_ref);
        #1;
        check(done_k === 1'b1, $sformatf("NREF=%0d f=%0.1f win=%0d: done rose", NREF_K, f, win));
        check(t_gate_rk - t_en_k > (2 + NSETTLE) * TCLK && t_gate_rk - t_en_k <= (3 + NSETTLE) * TCLK,
              $sformatf("NREF=%0d: window opened %0.3f ns after en", NREF_K, t_gate_rk - t_en_k));
        check(t_gate_fk - t_gate_rk == nwin * TCLK,
              $sformatf("NREF=%0d win=%0d: window %0.3f ns", NREF_K, win, t_gate_fk - t_gate_rk));
        check(t_done_k - t_math_k == MATH_CYCLES * TCLK,
              $sformatf("NREF=%0d: MATH %0.3f ns", NREF_K, t_done_k - t_math_k));
        n = win ? {count_k, frac_k} : count_k;
        ideal = f * nwin / 50.0;
        check(n >= ref_edges_k - 1 && n <= ref_edges_k + 1 && n >= ideal - 1.0 && n <= ideal + 1.0,
              $sformatf("NREF=%0d f=%0.1f win=%0d: count %0d, edges %0d, ideal %0.2f", NREF_K, f,
                        win, n, ref_edges_k, ideal));
        expect_code(NREF_K, win, f, n25_k, gain_k, n, code_x, found);
        check(found && $signed(code_k) === code_x,
              $sformatf("NREF=%0d f=%0.1f win=%0d count %0d: code %0d, expected %0d (C line %0s)",
                        NREF_K, f, win, n, $signed(code_k), code_x, found ? "found" : "missing"));
        us = (t_done_k - t_en_k) / 1000.0;
        $display("NREF=%0d fslow %6.1f MHz win=%0d: count=%0d.%0d ideal=%0.2f code=%0d (%0.4f C) done %0.3f us after en",
                 NREF_K, f, win, count_k, frac_k, ideal, $signed(code_k), $signed(code_k) / 16.0, us);
        if (!win && us > done_max_us) done_max_us = us;
        repeat (5) @(posedge clk_ref);
        en_k = 1'b0;
        repeat (5) @(posedge clk_ref);
        win_k = 1'b0;
    endtask

    // ------------------------------------------------------------ sequence

    initial begin
        read_vectors();
        // 1. VDD up, en low, clk_ref stopped: flops X, en alone must hold every output low.
        #50;
        $display("power-up: internal state %b (x = flops unknown), en_a=%b done=%b count=%h code=%h",
                 dut.state, en_a, done, count, code);
        check(en_a === 1'b0 && done === 1'b0 && count === '0 && frac === '0 && code === '0,
              "power-up, clk_ref stopped: every output 0");
        #950;
        check(en_a === 1'b0 && done === 1'b0 && count === '0 && code === '0,
              "power-up, 1 us later: every output 0");
        // clk_ref starts with en still low: the first edge clears every flop.
        clk_run = 1'b1;
        repeat (3) @(posedge clk_ref);
        #1;
        check(^{dut.state, dut.timer, dut.en_a_q, dut.gate, dut.done_q, dut.count_q, dut.dead,
                dut.win8, dut.u_math.hi, dut.u_math.lo, dut.u_math.busy, dut.fcnt, dut.stopped,
                dut.gate_s2} !== 1'bx,
              "clk_ref running with en low: no flop left unknown");

        // The trim words of a synthetic sensor (tests/ctrl/make_vectors.py: WORDS_A).
        n25_w = 720; gain_w = 27307;

        // 2. Counting at several frequencies, random phase; codes across the range.
        convert(10.0, 0);
        convert(20.0, 0);
        convert(37.0, 0);
        convert(45.0, 0);                     // the 25 C point: code 400
        convert(54.0, 0);                     // the 85 C point: code 1360
        convert(56.0, 0);
        convert(150.0, 0);
        convert(37.0, 0);                     // same f, other phase
        convert(37.3, 0);                     // non-integer count: +-1 by phase
        // 3. The trim window: 8 x NREF cycles, 3 fractional bits.
        convert(45.0, 0, -1, 1);
        convert(54.0, 0, -1, 1);
        convert(37.3, 0, -1, 1);
        convert(150.0, 0, -1, 1);
        // 4. Extreme trim words: the code saturates, never wraps.
        n25_w = 16'hFFFF; gain_w = 16'hFFFF;
        convert(56.0, 0);
        n25_w = 0;
        convert(56.0, 0);
        n25_w = 720; gain_w = 27307;
        // 5. Dead fslow: timeout, count 0, code -2048.
        convert(37.0, 1);
        convert(37.0, 1, 100);                // stops in SETTLE, after its reset release
        convert(37.0, 1, 220);                // stops inside the window (185 + 37 periods)
        convert(37.0, 1, 485, 1);             // stops inside the trim window (185 + 300)

        // 6. en dropped in every state (OFF: the cycle after the reset release).
        drop_in(S_OFF,    "OFF");
        drop_in(S_SETTLE, "SETTLE");
        drop_in(S_COUNT,  "COUNT");
        drop_in(S_STOP,   "STOP");
        drop_in(S_MATH,   "MATH");
        drop_in(S_DONE,   "DONE");

        // 7. en falls in COUNT while clk_ref stops at the same time.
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

        // 8. The product's NREF = 1000 (WORDS_B): codes, the trim window, enable to done.
        n25_k = 7200; gain_k = 2731;
        convert_k(25.0);                      // the slowest f_slow of the corners: longest handshake
        convert_k(40.0);
        convert_k(45.0);
        convert_k(54.0);
        convert_k(60.0);
        convert_k(125.0);                     // the fastest
        convert_k(45.0, 1);
        convert_k(54.0, 1);

        wait (math_finished);
        for (int i = 0; i < c_n; i++)
            check(c_used[i] > 0, $sformatf("C line %0d (NREF=%0d win=%0d f=%0d kHz) never converted",
                                           i, c_nref[i], c_win[i], c_fkhz[i]));
        check(x_outputs == 0, $sformatf("x_outputs = %0d", x_outputs));
        $display("fail_count = %0d", n_fail);
        $display("x_outputs = %0d", x_outputs);
        if (done_max_us >= 0.0) $display("done_us = %0.3f", done_max_us);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish(0);
    end

    // Guard: a hung bench fails instead of running on (simulated time, not wall time).
    initial begin
        #5ms;
        $display("FAIL: bench hung");
        $display("fail_count = %0d", n_fail + 1);
        $display("x_outputs = %0d", x_outputs);
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish(0);
    end

endmodule
