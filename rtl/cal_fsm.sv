// Offset trim calibration FSM

`timescale 1ns/1ps

module cal_fsm (
    input  logic       rst_n,
    input  logic       clk32k,
    input  logic       cmp,
    output logic       cal,
    output logic       orst,
    output logic       chop_en,
    output logic       strobe,
    output logic [4:0] t,
    output logic       done,
    output logic       range
);

    typedef enum logic [2:0] {
        MODE_RESET,
        MODE_SET,
        MODE_INTEGRATE,
        MODE_DECIDE,
        MODE_FINISH,
        MODE_SETTLE,
        MODE_RUN
    } mode_type;

    logic       clk;
    logic [1:0] reset_sync;
    logic       reset_sync_n;

    mode_type   mode, mode_next;
    logic [4:0] trial, trial_next;
    logic [4:0] code, code_next;
    logic [2:0] count, count_next;
    logic       over, over_next;

    logic       cal_reg, orst_reg, strobe_reg, run_reg, range_reg;

    // clock gate
    // The gate closes once run is reached; only rst_n reopens it.
    clock_gate gate (
        .clk       (clk32k),
        .rst_n     (rst_n),
        .enable    (!run_reg),
        .clk_gated (clk)
    );

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_sync_n = reset_sync[1];

    // next state
    always_comb begin
        mode_next  = mode;
        trial_next = trial;
        code_next  = code;
        count_next = count;
        over_next  = over;
        case (mode)
            MODE_RESET: begin
                mode_next  = MODE_SET;
                trial_next = 5'b10000;
                code_next  = 5'b10000;
                over_next  = 1'b0;
            end
            MODE_SET: begin
                mode_next  = MODE_INTEGRATE;
                count_next = 3'd0;
            end
            MODE_INTEGRATE: begin
                count_next = count + 3'd1;
                if (count == 3'd7)
                    mode_next = MODE_DECIDE;
            end
            MODE_DECIDE: begin
                if (trial == 5'b00000) begin
                    // the decision at code 0: cmp high, code 0 still too high, the offset lies
                    // beyond the trim range
                    over_next = cmp;
                    mode_next = MODE_FINISH;
                end else begin
                    // cmp high: code too high, drop the trial bit
                    if (cmp)
                        code_next = code & ~trial;
                    trial_next = trial >> 1;
                    if (trial != 5'b00001) begin
                        mode_next = MODE_SET;
                        code_next = code_next | (trial >> 1);
                    end else if (code_next == 5'd0) begin
                        // The search never tests code 0 itself: one more set, integrate and decide
                        // round there, with trial 0, before the range flag is set.
                        mode_next = MODE_SET;
                    end else begin
                        mode_next = MODE_FINISH;
                    end
                end
            end
            MODE_FINISH: mode_next = MODE_SETTLE;
            MODE_SETTLE: mode_next = MODE_RUN;
            MODE_RUN:    mode_next = MODE_RUN;
            default:     mode_next = MODE_RESET;
        endcase
    end

    // state registers
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode  <= MODE_RESET;
            trial <= 5'b00000;
            code  <= 5'b00000;
            count <= 3'd0;
            over  <= 1'b0;
        end else begin
            mode  <= mode_next;
            trial <= trial_next;
            code  <= code_next;
            count <= count_next;
            over  <= over_next;
        end
    end

    // output registers
    // Outputs come straight from flops, decoded from the next mode, so the analog switches see no glitches.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            cal_reg    <= 1'b1;
            orst_reg   <= 1'b1;
            strobe_reg <= 1'b0;
            run_reg    <= 1'b0;
            range_reg  <= 1'b0;
        end else begin
            cal_reg    <= mode_next != MODE_SETTLE && mode_next != MODE_RUN;
            orst_reg   <= mode_next == MODE_RESET || mode_next == MODE_SET || mode_next == MODE_FINISH;
            strobe_reg <= mode_next == MODE_DECIDE;
            run_reg    <= mode_next == MODE_RUN;
            // out of range: every trial kept (code 31), or code 0 still too high at its own decision
            // (over is set only there)
            range_reg  <= (mode_next == MODE_SETTLE || mode_next == MODE_RUN)
                          && (code_next == 5'd31 || over);
        end
    end

    assign cal     = cal_reg;
    assign orst    = orst_reg;
    assign strobe  = strobe_reg;
    assign chop_en = run_reg;
    assign done    = run_reg;
    assign range   = range_reg;
    assign t       = code;

endmodule
