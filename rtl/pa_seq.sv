// pa_seq: wake-up sequencer of the eurburst-classe-pa macro (OFF, FAST for WCNT cycles, RUN, READY two cycles later).
`timescale 1ns / 1ps
module pa_seq #(
    parameter int unsigned MIN_FAST = 4,   // shortest window that covers VCG and buffer start-up (4 x 31.25 ns)
    parameter int unsigned N_SLOW   = 48   // wait for counts under MIN_FAST: 1.5 us covers the slow dividers alone
                                           // (VBB's slow path has a 330 ns time constant; 2 % takes 1.3 us)
) (
    input  logic       en,       // asynchronous enable; low = power-down and reset
    input  logic       refclk,   // 32 MHz reference
    input  logic [2:0] wcnt,     // fast-charge window in reference cycles; default 4
    output logic       bias_on,  // to pa_cgbias: divider on
    output logic       buf_en,   // to both pa_buf
    output logic       fc,       // to pa_cgbias: charging acceleration switch
    output logic       drv_en,   // to both pa_drv
    output logic       ready     // to the SoC
);
    // REFCLK gated by EN before any flop; the flops count REFCLK's falling edges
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
            ready   <= 1'b0;
        end else if (!started) begin
            if (awake) begin                       // enter FAST
                started <= 1'b1;
                cnt     <= '0;
                w_q     <= wcnt;
                bias_on <= 1'b1;
                buf_en  <= 1'b1;
                fc      <= (wcnt != 3'd0);
            end
        end else if (!drv_en) begin                // FAST, then the wait for RUN
            cnt <= cnt + 1'b1;
            fc  <= (CW'(cnt + 1'b1) < CW'(w_q));
            if (CW'(cnt + 1'b1) >= n_run) begin    // enter RUN
                fc     <= 1'b0;
                drv_en <= 1'b1;
            end
        end else begin
            // two cycles after drv_en: the last stage's soft-started rail takes 30 to 60 ns at ss_cold
            {ready, run_q} <= {run_q, 1'b1};
        end
endmodule
