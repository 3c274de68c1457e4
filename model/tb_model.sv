// zanchop model bench: drives the channel model and writes outp - outn to a text file
//
// The channel runs (cal low) from time zero with the servo out of reset; the electrodes carry
//   vsd(t) = DC + AMP sin(2 pi FREQ t)                    (plusargs +dc= +amp= +freq=, volts and Hz)
// and every DECIMATE-th step, from the start, writes "time vout" to +out= until +tstop= (seconds).
// The model's parameters come from model_params.svh, written by python3 -m zanchop.model in the
// run's folder (iverilog -I that folder); TSTEP and SEED are compile-time (-P tb_model.TSTEP=...).

`timescale 1ns/1ps

module tb_model;
    parameter real    TSTEP = 1.0e-6;
    parameter integer SEED  = 1;
    parameter integer DECIMATE = 10;

`include "model_params.svh"

    real        vsd, vout, iin;
    real        dc, amp, freq, tstop, now;
    logic       cmp;
    integer     file, steps;
    reg [1023:0] out;

    zanchop_model #(
        .TSTEP(TSTEP), .G(P_G), .FC(P_FC), .FHP(P_FHP), .Z0(P_Z0), .K0(P_K0), .FD(P_FD), .RS(P_RS), .EN(P_EN),
        .VOS(P_VOS), .STEP(P_STEP), .KINT(P_KINT), .VCMP(P_VCMP), .VSW(P_VSW), .NSW(P_NSW), .TAIL(P_TAIL),
        .RIPPLE(P_RIPPLE), .FCH(P_FCH), .SEED(SEED)
    ) dut (
        .vsd(vsd), .cal(1'b0), .orst(1'b0), .srst(1'b0), .strobe(1'b0), .t(5'd16),
        .vout(vout), .iin(iin), .cmp(cmp)
    );

    initial begin
        if (!$value$plusargs("dc=%f", dc) || !$value$plusargs("amp=%f", amp)
            || !$value$plusargs("freq=%f", freq) || !$value$plusargs("tstop=%f", tstop)
            || !$value$plusargs("out=%s", out)) begin
            $display("tb_model: needs +dc= +amp= +freq= +tstop= +out=");
            $fatal(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("tb_model: cannot open %0s", out);
            $fatal(1);
        end
        $fdisplay(file, "# time_s vout_v iin_a");
        steps = 0;
        now = 0.0;
        vsd = dc;
        while (now < tstop) begin
            // half a step ahead of the model's update, so that each update sees this step's source
            #(TSTEP * 0.5e9);
            now = (steps + 1) * TSTEP;
            vsd = dc + amp * $sin(2.0 * 3.14159265358979 * freq * now);
            #(TSTEP * 0.5e9);
            steps = steps + 1;
            if (steps % DECIMATE == 0)
                $fdisplay(file, "%.9e %.9e %.6e", now, vout, iin);
        end
        $fclose(file);
        $display("tb_model: %0d steps", steps);
        $finish;
    end
endmodule
