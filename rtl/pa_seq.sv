// pa_seq: wake-up sequencer of the eurburst-classe-pa macro (OFF, FAST for WCNT cycles, RUN, READY 2.5 cycles later).
`timescale 1ns / 1ps
module pa_seq #(
    parameter int unsigned MIN_FAST = 1,   // counts from MIN_FAST up start the drivers at their window's end
    parameter int unsigned N_SLOW   = 48   // wait for counts under MIN_FAST (0, no acceleration): 1.5 us covers the
                                           // slow dividers alone (VBB's slow path has a 330 ns time constant; 2 %
                                           // takes 1.3 us)
) (
    input  logic       en,       // asynchronous enable; low = power-down and reset
    input  logic       refclk,   // 32 MHz reference
    input  logic [2:0] wcnt,     // fast-charge window in reference cycles; default 4; 0 = no acceleration
    output logic       bias_on,  // to pa_cgbias: divider on
    output logic       buf_en,   // to both pa_buf
    output logic       fc,       // to pa_cgbias: charging acceleration switch
    output logic       drv_en,   // to both pa_drv
    output logic       ready     // to the SoC
);
    // REFCLK gated by EN before any flop; the flops count REFCLK's falling edges (GCLK's rises), READY's own flop
    // takes REFCLK's rise (GCLK's fall)
    logic gclk;
    pa_clkgate u_clkgate (.refclk(refclk), .en(en), .gclk(gclk));

    // Two-flop synchroniser of EN. Its first stage may go metastable when EN rises near a clock edge;
    // nothing but the second stage reads it.
    logic sync1, awake;
    always_ff @(posedge gclk or negedge en)
        if (!en) {awake, sync1} <= 2'b00;
        else     {awake, sync1} <= {sync1, 1'b1};

    // Cycle counter from FAST's start, saturating at its largest value.
    localparam int unsigned CW = $clog2(N_SLOW + 1);
    logic [CW-1:0] cnt;
    logic [2:0]    w_q;      // WCNT captured at FAST's start
    logic          started;  // FAST or RUN
    logic          run_q;    // RUN's first cycle done
    logic          rdy_q;    // RUN's second cycle done

    logic [CW-1:0] n_run;
    assign n_run = (w_q >= MIN_FAST) ? CW'(w_q) : CW'(N_SLOW);

    always_ff @(posedge gclk or negedge en)
        if (!en) begin
            started <= 1'b0;
            cnt     <= '0;
            w_q     <= 3'd0;
            bias_on <= 1'b0;
            buf_en  <= 1'b0;
            fc      <= 1'b0;
            drv_en  <= 1'b0;
            run_q   <= 1'b0;
            rdy_q   <= 1'b0;
        end else if (!started) begin
            if (awake) begin                       // enter FAST
                started <= 1'b1;
                cnt     <= '0;
                w_q     <= wcnt;
                bias_on <= 1'b1;
                buf_en  <= 1'b1;
                fc      <= (wcnt != 3'd0);
            end
        end else if (!drv_en) begin                // FAST, and at count 0 the wait for RUN
            cnt <= cnt + 1'b1;
            fc  <= (CW'(cnt + 1'b1) < CW'(w_q));
            if (CW'(cnt + 1'b1) >= n_run) begin    // enter RUN
                fc     <= 1'b0;
                drv_en <= 1'b1;
            end
        end else begin
            {rdy_q, run_q} <= {run_q, 1'b1};
        end

    // READY on REFCLK's rise after RUN's second fall, 2.5 cycles (78 ns) after drv_en: the output is within 1 dB
    // 62 ns after drv_en at ss_cold, whose soft-started last-stage rail is slowest. The half cycle is REFCLK's
    // high time; the margin at ss_cold stays over 10 ns for a duty of 27 % or more.
    always_ff @(negedge gclk or negedge en)
        if (!en) ready <= 1'b0;
        else     ready <= rdy_q;
endmodule
