// tb_pa_seq: self-checking Icarus bench of the wake-up sequencer (rtl/pa_seq.sv), and its reset test from unknown state.
`timescale 1ns / 1ps
module tb_pa_seq;
    // The expected sequence, from the design's intent (rtl/pa_seq.sv, README 'Signal interface'):
    // FAST starts on the third REFCLK fall after EN rises (two synchroniser stages, then the state flop); bias_on,
    // buf_en and fc rise there, fc for exactly WCNT counted falls (never at WCNT 0); drv_en rises WCNT falls after
    // FAST's start for WCNT 1 to 7, N_SLOW falls at WCNT 0; ready on the REFCLK rise after the second fall after
    // drv_en; every output low while EN is low and falling at the instant EN falls; nothing moves but on a REFCLK
    // fall with EN high, and ready on a REFCLK rise with EN high.
    localparam realtime TCK      = 31.25;   // REFCLK, 32 MHz
    localparam int      S        = 3;
    localparam int      N_SLOW   = 48;

    int failures = 0;
    int checks   = 0;
    int unknown_outputs = 0;
    int reset_samples   = 0;
    bit reset_done      = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // ================================================================ DUT UNDER TEST
    logic       en;
    logic       refclk = 1'b0;
    logic [2:0] wcnt   = 3'd4;
    logic       bias_on, buf_en, fc, drv_en, ready;
    pa_seq dut (.en(en), .refclk(refclk), .wcnt(wcnt), .bias_on(bias_on), .buf_en(buf_en), .fc(fc),
                .drv_en(drv_en), .ready(ready));
    wire [4:0] q = {bias_on, buf_en, fc, drv_en, ready};
    string names [5] = '{"ready", "drv_en", "fc", "buf_en", "bias_on"};   // q[0] to q[4]

    // REFCLK: a rise, then a fall half a period later, while ck_run; stops low at the end of a period (stop_high()
    // raises it then). No other process drives it.
    bit ck_run = 1'b0;
    always begin
        wait (ck_run);
        refclk = 1'b1;
        #(TCK / 2);
        refclk = 1'b0;
        #(TCK / 2);
    end

    // ---- reference: falls counted since EN rose
    realtime t_en_rise = -1.0, t_en_fall = -1.0, t_ck_fall = -1.0, t_ck_rise = -1.0;
    int      k = 0;          // REFCLK falls after EN rose, EN high
    bit      h = 1'b0;       // a REFCLK rise with EN high since the last counted fall
    bit      amb = 1'b0;     // a fall at the same instant as EN's rise: the design may count it (a race in zero delay)
    int      s_eff = S;      // FAST's fall as the design took it
    int      w_ref = 4;      // WCNT as it stood at FAST's fall; later changes do not count (quasi-static input)
    bit      armed = 1'b0;   // reference valid (after the first EN low)

    always @(posedge en) begin
        t_en_rise = $realtime;
        k = 0;
        h = 1'b0;
        amb = (t_ck_fall == $realtime);
        s_eff = S;
    end
    always @(negedge en) t_en_fall = $realtime;
    always @(negedge refclk) begin
        t_ck_fall = $realtime;
        if (en === 1'b1 && t_en_rise == $realtime) amb = 1'b1;
        else if (en === 1'b1) begin k++; h = 1'b0; end
        if (k <= s_eff) w_ref = wcnt;
    end
    always @(posedge refclk) begin
        t_ck_rise = $realtime;
        if (en === 1'b1) h = 1'b1;
    end

    // cycles from FAST's start to drv_en with WCNT w
    function automatic int n_of(input int w);
        return (w == 0) ? N_SLOW : w;
    endfunction

    // expected outputs after k counted falls and a rise or not (hh) with WCNT w: {bias_on, buf_en, fc, drv_en, ready}
    function automatic logic [4:0] expect_q(input int kk, input bit hh, input int se, input int w, input logic e);
        int f, n;
        logic b, c, d, r;
        if (e !== 1'b1 || kk < se) return 5'b0;
        f = kk - se;
        n = n_of(w);
        b = 1'b1;
        c = (f < w);
        d = (f >= n);
        r = (f > n + 2) || (f == n + 2 && hh);
        return {b, b, c, d, r};
    endfunction

    task automatic compare(input string where);
        logic [4:0] e;
        // EN rising on a REFCLK fall: the design may take that fall as its first
        if (amb && s_eff == S && k == S - 1 && bias_on === 1'b1) s_eff = S - 1;
        e = expect_q(k, h, s_eff, w_ref, en);
        for (int i = 0; i < 5; i++)
            check(q[i] === e[i], $sformatf("%s: %s = %b, expected %b (WCNT %0d, %0d falls since EN rose)",
                                           where, names[i], q[i], e[i], w_ref, k));
    endtask

    // compared 1 ps after every REFCLK edge and every EN edge
    always @(negedge refclk) if (armed) begin #0.001; compare("after a REFCLK fall"); end
    always @(posedge refclk) if (armed) begin #0.001; compare("after a REFCLK rise"); end
    always @(en) if (armed) begin #0.001; compare("after an EN edge"); end

    // ---- every output change: at a REFCLK fall with EN high (ready: a rise), or a fall at the instant EN falls;
    // never twice at one instant (a glitch), never unknown
    logic [4:0] q_prev;
    realtime    t_change [5];
    initial foreach (t_change[i]) t_change[i] = -1.0;
    always @(q) if (armed) begin
        for (int i = 0; i < 5; i++) if (q[i] !== q_prev[i]) begin
            check(q[i] === 1'b0 || q[i] === 1'b1, $sformatf("%s unknown (%b)", names[i], q[i]));
            check(t_change[i] != $realtime, $sformatf("%s glitch: changed twice at one instant", names[i]));
            check((en === 1'b1 && (i == 0 ? t_ck_rise : t_ck_fall) == $realtime)
                  || (q[i] === 1'b0 && t_en_fall == $realtime),
                  $sformatf("%s changed to %b neither on a REFCLK %s with EN high nor at EN's fall", names[i], q[i],
                            i == 0 ? "rise" : "fall"));
            t_change[i] = $realtime;
        end
        q_prev = q;
    end

    // ---- each burst's own measures, in REFCLK falls from FAST's start
    int fr = -1;             // falls since bias_on rose; -1 while it is low
    int fc_n, drv_at;
    always @(negedge refclk) if (fr >= 0 && en === 1'b1) begin
        #0.002;
        fr++;
        if (fc === 1'b1) fc_n++;
    end
    always @(posedge bias_on) begin
        #0.002;
        fr = 0;
        fc_n = (fc === 1'b1);
        drv_at = -1;
        check(buf_en === 1'b1, "buf_en did not rise with bias_on");
        check(fc === (w_ref != 0), $sformatf("fc = %b at FAST's start with WCNT %0d", fc, w_ref));
        check(k == s_eff && (s_eff == S || amb),
              $sformatf("FAST started %0d REFCLK falls after EN, expected %0d", k, S));
    end
    always @(negedge bias_on) fr = -1;
    always @(negedge fc) if (en === 1'b1) begin
        #0.003;
        check(fc_n == w_ref, $sformatf("fc high for %0d REFCLK falls, WCNT %0d", fc_n, w_ref));
    end
    always @(posedge drv_en) begin
        #0.003;
        drv_at = fr;
        check(fc === 1'b0, "fc high at drv_en");
        check(fr == n_of(w_ref),
              $sformatf("drv_en %0d falls after FAST's start, WCNT %0d", fr, w_ref));
    end
    always @(posedge ready) begin
        check(refclk === 1'b1 && t_ck_rise == $realtime, "ready rose off a REFCLK rise");
        #0.003;
        check(drv_at >= 0 && fr - drv_at == 2, $sformatf("ready %0d falls after drv_en, expected 2 and a rise",
                                                          fr - drv_at));
    end

    // ================================================================ STIMULUS
    int n_ready = 0, n_fast = 0;
    always @(posedge ready) n_ready++;
    always @(posedge bias_on) n_fast++;

    task automatic falls(input int n);
        repeat (n) @(negedge refclk);
    endtask

    // REFCLK stopped: low at the end of its period, or high; held for d ns
    task automatic stop_low(input realtime d);
        @(negedge refclk);
        ck_run = 1'b0;
        #(TCK / 2 + 0.1);
        check(refclk === 1'b0, "REFCLK did not stop low");
        hold(d);
    endtask
    task automatic stop_high(input realtime d);
        @(negedge refclk);
        ck_run = 1'b0;
        #(TCK / 2 + 0.1);
        refclk = 1'b1;
        #0.001;
        hold(d);
    endtask
    // while REFCLK is held, nothing may change: the change monitor flags any move; the state is compared at the end
    task automatic hold(input realtime d);
        logic [4:0] q0;
        q0 = q;
        #(d);
        check(q === q0, $sformatf("outputs moved while REFCLK was stopped: %b to %b", q0, q));
        compare("end of a REFCLK stop");
    endtask
    task automatic resume();
        ck_run = 1'b1;
    endtask

    // one burst: EN rises phi ns after a REFCLK fall, stays for n_on falls, falls d_off ns after the last of them
    task automatic burst(input int w, input realtime phi, input int n_on, input realtime d_off);
        wcnt = w[2:0];
        @(negedge refclk);
        #(phi);
        en = 1'b1;
        falls(n_on);
        #(d_off);
        en = 1'b0;
        falls(3);
        compare("off after a burst");
    endtask

    // falls from EN to the last before READY with WCNT w: S, the window or N_SLOW, two (READY on the next rise)
    function automatic int to_ready(input int w);
        return S + n_of(w) + 2;
    endfunction

    int f_ready;
    int stop_w [4] = '{0, 1, 4, 7};
    initial begin
        en = 1'b0;                 // from unknown: the first edge resets every flop
        #1;
        armed = 1'b1;
        q_prev = q;
        compare("start, EN low");
        resume();
        falls(4);

        // ---- 1. WCNT 0 to 7, EN 5 ns after a fall; on until 4 falls after READY
        for (int w = 0; w < 8; w++) begin
            f_ready = n_ready;
            burst(w, 5.0, to_ready(w) + 4, 7.0);
            check(n_ready == f_ready + 1, $sformatf("no READY with WCNT %0d", w));
        end

        // ---- 2. EN rising at every phase: 32 offsets over one period, 0 (on a fall) included
        for (int i = 0; i < 32; i++) begin
            f_ready = n_ready;
            burst(4, i * TCK / 32, to_ready(4) + 1, 3.0);
            check(n_ready == f_ready + 1, $sformatf("no READY with EN %0.3f ns after a fall", i * TCK / 32));
        end

        // ---- 3. EN glitches shorter than a period, over a fall and between falls; nothing may rise, and the next
        // clean rise starts from OFF (S falls to FAST)
        for (int i = 0; i < 8; i++) begin
            int n0;
            n0 = n_fast;
            @(negedge refclk);
            #(i * TCK / 8 + 0.3);
            en = 1'b1;
            #(5.0 + 3.0 * i);      // 5 to 26 ns
            en = 1'b0;
            falls(4);
            check(n_fast == n0 && q === 5'b0, $sformatf("EN glitch %0d: an output rose", i));
            burst(4, 11.0, to_ready(4) + 1, 3.0);
        end
        // two glitches within one period, each with a fall inside, then a burst at WCNT 2
        @(negedge refclk);
        #(TCK / 2);
        en = 1'b1; #(TCK / 2 + 2.0); en = 1'b0; #3.0; en = 1'b1; #(TCK - 3.0); en = 1'b0;
        falls(3);
        check(q === 5'b0, "double EN glitch: an output rose");
        burst(2, 20.0, to_ready(2) + 2, 9.0);

        // ---- 4. EN falling in FAST, in the wait for RUN, in RUN before and after READY, at several phases;
        // low-going EN glitches in RUN
        for (int w = 0; w < 8; w += 1) begin
            int n_run;
            n_run = n_of(w);
            for (int at = S; at <= S + n_run + 3; at += ((w == 0 && at > S + 2 && at < S + n_run - 2) ? 15 : 1)) begin
                burst(w, 17.0, at, (at % 4) * 7.0 + 1.0);
            end
        end
        for (int i = 0; i < 4; i++) begin
            wcnt = 3'd5;
            @(negedge refclk);
            #(13.0);
            en = 1'b1;
            falls(S + 5 + i);
            #(i * 6.0 + 2.0);
            en = 1'b0;
            #(4.0 + i * 5.0);      // low for 4 to 19 ns
            en = 1'b1;
            f_ready = n_ready;
            falls(to_ready(5) + 1);
            check(n_ready == f_ready + 1, "no READY after a low-going EN glitch");
            #(3.0);
            en = 1'b0;
            falls(2);
        end

        // ---- 5. REFCLK stopped: with EN low (high and low), EN rising while stopped, and stopped in FAST, in the
        // wait, in RUN, with EN falling while stopped
        wcnt = 3'd4;
        stop_high(200.0);
        resume();
        falls(2);
        stop_low(200.0);
        resume();
        falls(2);
        for (int lvl = 0; lvl < 2; lvl++) begin
            // EN rises while REFCLK is stopped; the count starts with the first fall after it runs again
            wcnt = 3'd4;
            if (lvl) stop_high(50.0); else stop_low(50.0);
            en = 1'b1;
            hold(300.0);
            resume();
            f_ready = n_ready;
            falls(to_ready(4) + 1);
            check(n_ready == f_ready + 1, "no READY after EN rose with REFCLK stopped");
            #(5.0);
            en = 1'b0;
            falls(2);
            // stopped at FAST's second fall (fc high at WCNT 4 and 7, the wait at WCNT 0, drv_en's fall at WCNT 1),
            // at drv_en's fall (WCNT 1: the fall after it), at RUN's second fall (READY waits for the rise that
            // ends the stop), after READY
            foreach (stop_w[j]) begin
                int w, n_run;
                w = stop_w[j];
                n_run = n_of(w);
                wcnt = w[2:0];
                @(negedge refclk);
                #(9.0);
                en = 1'b1;
                falls(S);
                if (lvl) stop_high(400.0); else stop_low(400.0);
                resume();
                if (n_run > 2) falls(n_run - 2);
                if (lvl) stop_high(150.0); else stop_low(150.0);
                resume();
                if (n_run >= 2) falls(1);
                if (lvl) stop_high(150.0); else stop_low(150.0);
                check(ready === lvl[0], $sformatf("ready = %b in a REFCLK stop %s after RUN's second fall, WCNT %0d",
                                                  ready, lvl ? "high" : "low", w));
                resume();
                falls(3);
                check(ready === 1'b1, $sformatf("no READY after REFCLK stops, WCNT %0d", w));
                // EN falls while REFCLK is stopped
                if (lvl) stop_high(100.0); else stop_low(100.0);
                en = 1'b0;
                #0.001;
                hold(200.0);
                resume();
                falls(3);
            end
        end

        // ---- 6. WCNT changed during a burst: before FAST's fall it counts, after it not
        for (int i = 0; i < 4; i++) begin
            int w0, w1, at;
            w0 = (i == 0) ? 4 : (i == 1) ? 2 : (i == 2) ? 7 : 0;
            w1 = (i == 0) ? 1 : (i == 1) ? 6 : (i == 2) ? 3 : 5;
            at = (i == 3) ? 1 : S + 1;     // after the first fall (counts) or in FAST (does not)
            wcnt = w0[2:0];
            @(negedge refclk);
            #(6.0);
            en = 1'b1;
            falls(at);
            #(10.0);
            wcnt = w1[2:0];
            f_ready = n_ready;
            falls(to_ready(at < S ? w1 : w0) - at + 1);
            check(n_ready == f_ready + 1, $sformatf("no READY after WCNT %0d to %0d", w0, w1));
            #(4.0);
            en = 1'b0;
            falls(2);
        end

        // ---- RESET FROM UNKNOWN (below) runs beside; wait for it
        wait (reset_done);
        #100;
        if (checks == 0 || reset_samples == 0) $fatal(1, "tb_pa_seq: no checks ran");
        $display("bursts_to_ready = %0d", n_ready);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // ================================================================ RESET FROM UNKNOWN
    // A second sequencer from power-up: every flop and the clock gate's latch unknown (its variables have no initial
    // values; X is written into them where a run would have left them known), then EN low. Every output must be known.
    logic       en_x, refclk_x;   // unknown until driven
    logic [2:0] wcnt_x;
    logic       bias_on_x, buf_en_x, fc_x, drv_en_x, ready_x;
    pa_seq dut_x (.en(en_x), .refclk(refclk_x), .wcnt(wcnt_x), .bias_on(bias_on_x), .buf_en(buf_en_x), .fc(fc_x),
                  .drv_en(drv_en_x), .ready(ready_x));
    wire [4:0] q_x = {bias_on_x, buf_en_x, fc_x, drv_en_x, ready_x};

    task automatic count_unknown(input string where);
        int n;
        n = 0;
        for (int i = 0; i < 5; i++) if (q_x[i] !== 1'b0 && q_x[i] !== 1'b1) n++;
        reset_samples++;
        checks++;
        if (n) $display("UNKNOWN at %0.3f ns, %s: %0d outputs (%b)", $realtime, where, n, q_x);
        unknown_outputs += n;
    endtask

    task automatic all_x();
        dut_x.sync1 = 1'bx;  dut_x.awake = 1'bx;
        dut_x.cnt = 'x;      dut_x.w_q = 'x;      dut_x.started = 1'bx;  dut_x.run_q = 1'bx;  dut_x.rdy_q = 1'bx;
        dut_x.bias_on = 1'bx; dut_x.buf_en = 1'bx; dut_x.fc = 1'bx; dut_x.drv_en = 1'bx; dut_x.ready = 1'bx;
        dut_x.u_clkgate.gate_q = 1'bx;
    endtask

    task automatic tick_x(input int n);
        repeat (n) begin
            refclk_x = 1'b1; #(TCK / 2);
            refclk_x = 1'b0; #(TCK / 2);
        end
    endtask

    initial begin
        // power-up: EN, REFCLK and WCNT unknown, then EN low with REFCLK low
        #2;
        check(q_x !== 5'b00000, "reset test: outputs were known before EN low");   // the test starts from X
        wcnt_x = 3'd4;
        refclk_x = 1'b0;
        en_x = 1'b0;
        #0.001;
        count_unknown("power-up, EN low");
        tick_x(3);
        count_unknown("power-up, EN low, three REFCLK periods");
        // from a run, every flop and the latch made unknown, then EN low: REFCLK stopped low, stopped high, running
        for (int c = 0; c < 3; c++) begin
            en_x = 1'b1;
            tick_x(8);
            if (c == 1) refclk_x = 1'b1;
            #3;
            all_x();
            #1;
            check(q_x === 5'bxxxxx, "reset test: the outputs did not take X");
            if (c == 2) begin refclk_x = 1'b1; #(TCK / 4); end
            en_x = 1'b0;
            #0.001;
            count_unknown($sformatf("unknown state, EN low, REFCLK %s", c == 0 ? "stopped low" : c == 1 ? "stopped high" : "running"));
            if (c == 2) begin #(TCK / 4); refclk_x = 1'b0; #(TCK / 2); end
            tick_x(3);
            count_unknown("three REFCLK periods later");
            refclk_x = 1'b0;
        end
        // EN itself unknown, then low
        en_x = 1'bx;
        all_x();
        #5;
        en_x = 1'b0;
        #0.001;
        count_unknown("EN from X to low");
        reset_done = 1'b1;
    end

    // a run that stops short fails
    initial begin
        #5ms;
        $fatal(1, "tb_pa_seq: did not finish within 5 ms of simulated time");
    end
endmodule
