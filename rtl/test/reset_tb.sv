// Calibration FSM reset test

`timescale 1ns/1ps

module reset_tb;

    logic       rst_n;
    logic       clk32k = 1'b0;
    logic       cmp = 1'b0;
    logic       cal, orst, chop_en, strobe, done, range;
    logic [4:0] t;
    int         unknown = 0;
    int         samples = 0;

    cal_fsm dut (.rst_n, .clk32k, .cmp, .cal, .orst, .chop_en, .strobe, .t, .done, .range);

    // 32.768 kHz clock
    always #15259 clk32k = !clk32k;

    // count unknown outputs at one sampling point
    task automatic check(string where);
        logic [10:0] outputs;
        outputs = {cal, orst, chop_en, strobe, t, done, range};
        samples++;
        if ($isunknown(outputs)) begin
            unknown++;
            $display("unknown output %s at %0t ns: cal=%b orst=%b chop_en=%b strobe=%b t=%b done=%b range=%b",
                     where, $time, cal, orst, chop_en, strobe, t, done, range);
        end
    endtask

    initial begin
        // hold reset from power-up, with the clock running
        rst_n = 1'b0;
        #1;
        check("at power-up with reset held");
        repeat (3) begin
            @(negedge clk32k);
            check("in reset");
        end

        // release reset and run a whole calibration, the comparator alternating
        rst_n = 1'b1;
        repeat (80) begin
            @(negedge clk32k);
            check("after reset");
            cmp = !cmp;
        end

        // a short reset during run, then a second calibration
        #7000 rst_n = 1'b0;
        #1 check("at once after reset falls during run");
        #60000 rst_n = 1'b1;
        repeat (80) begin
            @(negedge clk32k);
            check("after the second reset");
        end

        if (done !== 1'b1)
            $fatal(1, "done never rose after the second calibration");
        $display("checked %0d points", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
