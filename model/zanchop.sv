// zanchop: real-number timed model of the channel
//
// One differential channel as its equations, evaluated every TSTEP:
//
//   electrode   vpin = vsd - RS * iin                      vsd: the electrodes' differential source
//   input       iin  = vpin / Z0 - (K0 / Z0) * LP_FD(vpin)  Zin(f) = Z0 / (1 - K0 / (1 + j f / FD))
//   noise       vn   : white, density EN, from a seeded generator, at the amplifier's input
//   amplifier   u    = -G * LP_FC(vpin + vn) - vhp          closed-loop band: gain G, high corner FC;
//                                                          outp - outn inverts the input
//   servo       dvhp/dt = 2 pi FHP * y                      high-pass corner FHP; vhp = 0 while srst
//   swing       l    = u / (1 + |u / VSW|^NSW)^(1 / NSW)    soft limit fitted to the transistors,
//               y    = l + TAIL * (u - l)                   past its knee still following a share TAIL
//   ripple      vout = y + RIPPLE * sin(2 pi FCH t)         while the choppers run (cal low)
//
// Calibration (cal high): CHin is open, so the pins draw no current and the amplifier sees only its
// own offset, less the trim DAC's step times the code from mid scale:
//
//   offset      voff = VOS + STEP * (t - 16)                a set bit raises outp - outn
//   integrate   dvint/dt = KINT * voff; vint = 0 while orst  outp - outn, held within +-VSW
//   comparator  cmp <= (vint > VCMP) at each rising strobe, held until the next
//
// The parameters come from block simulations at one corner (python3 -m zanchop.model writes them);
// the defaults below are round values of the typical corner, for a bench that sets none.

`timescale 1ns/1ps

module zanchop_model #(
    parameter real    TSTEP  = 1.0e-6,   // s, the fixed time step
    parameter real    G      = 100.0,    // midband gain: held .ac of the closed loop, fitted as a band pass
    parameter real    FC     = 330.0,    // Hz, high corner: the same fit
    parameter real    FHP    = 0.18,     // Hz, servo's high-pass corner: the servo's .ac (benches/servo.sp)
    parameter real    Z0     = 45.0e6,   // Ohm, differential, the pins just after a step: charge per half period (benches/zstep.sp)
    parameter real    K0     = 0.83,     // share of that charge the loop returns once settled: the same fit
    parameter real    FD     = 2000.0,   // Hz, corner of the loop's answer at the pins: the same fit
    parameter real    RS     = 20.0e3,   // Ohm, the two electrodes in series, as the benches put them
    parameter real    EN     = 140.0e-9, // V/rtHz, input noise density: held .noise at 2.048 kHz
    parameter real    VOS    = 0.0,      // V, the OTA's input offset at mid code: trim deck, open-loop .dc
    parameter real    STEP   = 0.5e-3,   // V, trim step at the OTA's input: trim deck, codes 16 and 17
    parameter real    KINT   = 1.0e4,    // 1/s, calibration integration rate of outp - outn per volt of offset: open-loop .ac
    parameter real    VCMP   = 0.0,      // V, comparator threshold on outp - outn: comparator ramp
    parameter real    VSW    = 0.8,      // V, output swing of the soft limit: open-loop .dc, closed-loop transfer fitted
    parameter real    NSW    = 4.0,      // sharpness of the soft limit: the same fit
    parameter real    TAIL   = 0.0,      // share of the ideal output followed past the knee: the same fit
    parameter real    RIPPLE = 0.0,      // V, output ripple at the chopper frequency: the transistors' 40 Hz transient
                                         // at mid code without mismatch, so it understates the ripple after calibration
    parameter real    FCH    = 2048.0,   // Hz, chopper frequency: the 32.768 kHz clock divided by 16
    parameter integer SEED   = 1         // the noise generator's seed
) (
    input  real        vsd,     // V, differential source of the electrodes, before their resistance
    input  logic       cal,     // calibration: CHin open, the choppers held
    input  logic       orst,    // output reset
    input  logic       srst,    // servo reset
    input  logic       strobe,  // comparator strobe
    input  logic [4:0] t,       // trim code
    output real        vout,    // V, outp - outn
    output real        iin,     // A, differential input current drawn from the electrodes
    output logic       cmp      // comparator: 1 when outp - outn exceeds its threshold
);

    localparam real PI = 3.14159265358979;
    localparam real A_FC = 1.0 - $exp(-2.0 * PI * FC * TSTEP);   // one-pole low-pass at FC, per step
    localparam real A_FD = 1.0 - $exp(-2.0 * PI * FD * TSTEP);   // and at FD
    localparam real W_HP = 2.0 * PI * FHP;                        // servo integrator, rad/s
    localparam real SIGMA = EN * $sqrt(0.5 / TSTEP);              // white noise over 0 to 1/(2 TSTEP)

    real    now;         // s
    real    vpin;        // V, across the input pins
    real    lp_in;       // V, vpin low-passed at FD: the loop's answer at the pins
    real    lp_amp;      // V, amplifier input low-passed at FC
    real    vhp;         // V, servo's correction at the output
    real    vint;        // V, outp - outn while calibrating
    real    voff;        // V, offset at the present code
    real    vos_now;     // V, the OTA's input offset at mid code: VOS, unless a bench writes another
    real    u, y;
    integer seed;

    // one standard normal sample (Box-Muller on two uniform samples)
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real limit(input real x);
        real knee;
        knee = x / ((1.0 + ((magnitude(x) / VSW) ** NSW)) ** (1.0 / NSW));
        return knee + TAIL * (x - knee);
    endfunction

    function automatic real clamp(input real x);
        return (x > VSW) ? VSW : ((x < -VSW) ? -VSW : x);
    endfunction

    initial begin
        seed = SEED;
        vos_now = VOS;
        now = 0.0; vpin = 0.0; lp_in = 0.0; lp_amp = 0.0; vhp = 0.0; vint = 0.0;
        vout = 0.0; iin = 0.0; cmp = 1'b0;
    end

    always #(TSTEP * 1.0e9) begin
        now  = now + TSTEP;
        voff = vos_now + STEP * ($itor(t) - 16.0);
        if (cal) begin
            // CHin open: no input current; the outputs integrate the offset unless held in reset
            iin  = 0.0;
            vpin = 0.0;
            if (orst)
                vint = 0.0;
            else
                vint = clamp(vint + KINT * voff * TSTEP);
            lp_in  = 0.0;
            lp_amp = 0.0;
            vout   = vint;
        end else begin
            vpin   = vsd - RS * iin;
            lp_in  = lp_in + A_FD * (vpin - lp_in);
            iin    = (vpin - K0 * lp_in) / Z0;
            lp_amp = lp_amp + A_FC * (vpin + SIGMA * normal() - lp_amp);
            u      = -G * lp_amp - vhp;
            y      = limit(u);
            vout   = y + RIPPLE * $sin(2.0 * PI * FCH * now);
        end
        if (srst)
            vhp = 0.0;
        else if (!cal)
            vhp = vhp + W_HP * y * TSTEP;
    end

    always @(posedge strobe)
        cmp <= (vout > VCMP);

endmodule
