// Calibration FSM against the channel model: the top level of the FSM's cocotb bench
//
// The FSM and the model wired as on the chip: cal, orst, strobe and t drive the model, cal also
// drives the servo's reset line (srst), and the model's comparator output feeds the FSM. The
// electrodes' source is held at 0 V. rst_n and clk32k come from the cocotb test, which also sets
// the OTA's offset by writing model.vos_now; every other model parameter keeps its default.

`timescale 1ns/1ps

module fsm_model_tb (
    input  logic rst_n,
    input  logic clk32k
);

    logic       cal, orst, chop_en, strobe, done, range, cmp;
    logic [4:0] t;
    real        vsd = 0.0;
    real        vout, iin;

    cal_fsm fsm (
        .rst_n   (rst_n),
        .clk32k  (clk32k),
        .cmp     (cmp),
        .cal     (cal),
        .orst    (orst),
        .chop_en (chop_en),
        .strobe  (strobe),
        .t       (t),
        .done    (done),
        .range   (range)
    );

    zanchop_model model (
        .vsd    (vsd),
        .cal    (cal),
        .orst   (orst),
        .srst   (cal),
        .strobe (strobe),
        .t      (t),
        .vout   (vout),
        .iin    (iin),
        .cmp    (cmp)
    );

endmodule
