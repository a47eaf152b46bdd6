`timescale 1ns / 1ps

// the model bench's fit at tt, the defaults of the model and of its benches: its "model
// parameters" line from `signoff sim signoff/dowref.toml model --corner tt` on the files of this change
package dowref_rnm_tt;
    localparam real I300 = 10.6149e-6, ALPHA = 0.2895, IFALL = 0.1684e-6, TFALL = 42.79;
    localparam real GAMMA = 0.01996, R_TEST = 1.0, IQ = 54.25e-6, IPD = 4.72e-9;
    localparam real DEAD_UP = 0.0, WN_UP = 5.487e6, PEAK_UP = 1.318;
    localparam real DEAD_PD = 0.0, WN_PD = 5.751e6, PEAK_PD = 1.438;
    localparam real DEAD_FS = 0.0, WN_FS = 5.743e6, PEAK_FS = 1.44;
    localparam real T_OPEN = 21.83e-6;
    localparam real FP1 = 78.02e3, QP1 = 0.4729, FZ1 = 23.17e3, QZ1 = -0.1214;
    localparam real FP2 = 194.4e3, QP2 = 0.5021, FZ2 = 938.0e3, QZ2 = 1.0541;
    localparam real FP3 = 571.5e3, FZ3 = 235.6e3, C_FT = 26.11e-15;
endpackage

module dowref_rnm #(
    parameter real I300    = dowref_rnm_tt::I300,    // A, power law at 300.15 K and 1.2 V
    parameter real ALPHA   = dowref_rnm_tt::ALPHA,   // power law ~ (T / 300.15 K)^ALPHA
    parameter real IFALL   = dowref_rnm_tt::IFALL,   // A, the fall that grows hot, at 300.15 K
    parameter real TFALL   = dowref_rnm_tt::TFALL,   // K, its e-fold
    parameter real GAMMA   = dowref_rnm_tt::GAMMA,   // 1/V, relative change against AVDD
    parameter real R_TEST  = dowref_rnm_tt::R_TEST,  // ATEST over IOUT when routed
    parameter real IQ      = dowref_rnm_tt::IQ,      // A, AVDD current of core, bias, amplifier, start-up
    parameter real IPD     = dowref_rnm_tt::IPD,     // A, their AVDD current in power-down
    // start shapes: dead time, natural frequency and peak over final, one set for
    // each cause of the latest start (AVDD passing 1.14 V, pd released, fs released)
    parameter real DEAD_UP = dowref_rnm_tt::DEAD_UP, WN_UP = dowref_rnm_tt::WN_UP, PEAK_UP = dowref_rnm_tt::PEAK_UP,
    parameter real DEAD_PD = dowref_rnm_tt::DEAD_PD, WN_PD = dowref_rnm_tt::WN_PD, PEAK_PD = dowref_rnm_tt::PEAK_PD,
    parameter real DEAD_FS = dowref_rnm_tt::DEAD_FS, WN_FS = dowref_rnm_tt::WN_FS, PEAK_FS = dowref_rnm_tt::PEAK_FS,
    parameter real T_OPEN  = dowref_rnm_tt::T_OPEN,  // s, start to the bypass opening
    // the supply term once the bypass is open, the model bench's fit of the whole circuit's
    // response to AVDD with GAMMA's static slope: AVDD through two second-order sections and
    // one first-order section of DC gain 1; a pair is the roots of 1 + s / (Q 2 pi F) +
    // (s / (2 pi F))^2 (two real ones for Q up to 0.5, right half-plane ones for Q below
    // zero), a single one the root of 1 + s / (2 pi F)
    parameter real FP1     = dowref_rnm_tt::FP1,     // Hz, the lower pole pair
    parameter real QP1     = dowref_rnm_tt::QP1,
    parameter real FZ1     = dowref_rnm_tt::FZ1,     // Hz, the lower zero pair
    parameter real QZ1     = dowref_rnm_tt::QZ1,
    parameter real FP2     = dowref_rnm_tt::FP2,     // Hz, the upper pole pair
    parameter real QP2     = dowref_rnm_tt::QP2,
    parameter real FZ2     = dowref_rnm_tt::FZ2,     // Hz, the upper zero pair
    parameter real QZ2     = dowref_rnm_tt::QZ2,
    parameter real FP3     = dowref_rnm_tt::FP3,     // Hz, the single pole
    parameter real FZ3     = dowref_rnm_tt::FZ3,     // Hz, the single zero (below zero: right half-plane)
    parameter real C_FT    = dowref_rnm_tt::C_FT,    // F, AVDD into IOUT beside the sections
    parameter real STEP    = 20.0                    // ns between updates
) (
    input  real  avdd,       // V
    input  real  temp_c,     // C
    input  logic pd,
    input  logic tsel,
    input  logic fs,
    output real  iout,       // A, into IOUT
    output real  iatest,     // A, into ATEST
    output real  iavdd       // A, from AVDD
);

    localparam real VMIN = 1.14, VMAX = 1.32, TMIN = -40.0, TMAX = 125.0;
    localparam real PI = 3.141592653589793;

    typedef enum {UP, PD, FS} cause_t;

    real    t_start;         // s, the latest start
    cause_t cause;
    logic   running;
    logic   warned_t, warned_v;
    logic   open;            // the bypass across the filter is open
    real    vin, vsup;       // V, a section's input; AVDD through the sections
    real    v_last;          // V, AVDD at the last step
    real    ft;              // A, the feedthrough

    // each section k as y = b0 x + b1 x1 + b2 x2 - a1 y1 - a2 y2 (x1, y1 a step ago)
    real    b0[1:3], b1[1:3], b2[1:3], a1[1:3], a2[1:3];
    real    x1[1:3], x2[1:3], y1[1:3], y2[1:3];

    // (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2) by the bilinear transform at STEP; with
    // n2 = d2 = 0 a first-order section of one delay
    task automatic section(input integer k, input real n1, input real n2, input real d1, input real d2);
        real c, a0;
        c = 2.0 / (STEP * 1e-9);
        if (n2 == 0.0 && d2 == 0.0) begin
            a0 = 1.0 + d1 * c;
            b0[k] = (1.0 + n1 * c) / a0;  b1[k] = (1.0 - n1 * c) / a0;  b2[k] = 0.0;
            a1[k] = (1.0 - d1 * c) / a0;  a2[k] = 0.0;
        end else begin
            a0 = 1.0 + d1 * c + d2 * c * c;
            b0[k] = (1.0 + n1 * c + n2 * c * c) / a0;
            b1[k] = (2.0 - 2.0 * n2 * c * c) / a0;
            b2[k] = (1.0 - n1 * c + n2 * c * c) / a0;
            a1[k] = (2.0 - 2.0 * d2 * c * c) / a0;
            a2[k] = (1.0 - d1 * c + d2 * c * c) / a0;
        end
    endtask

    // the power law of uCox VT^2, less a fall that grows exponentially hot
    // (doc/failures.md, F18), times a linear supply term; v is AVDD through the sections
    function automatic real law(input real v, input real tc);
        real t;
        t = tc + 273.15;
        return (I300 * (t / 300.15) ** ALPHA - IFALL * $exp((t - 300.15) / TFALL)) * (1.0 + GAMMA * (v - 1.2));
    endfunction

    // second-order step after a dead time, damping set by the peak over final
    function automatic real shape(input real x, input real dead, input real wn, input real peak);
        real y, zeta, wd;
        y = x - dead;
        if (y <= 0.0) return 0.0;
        if (peak <= 1.0001) return 1.0 - (1.0 + wn * y) * $exp(-wn * y);
        zeta = -$ln(peak - 1.0) / $sqrt(PI * PI + $ln(peak - 1.0) ** 2);
        wd   = wn * $sqrt(1.0 - zeta * zeta);
        return 1.0 - $exp(-zeta * wn * y) * ($cos(wd * y) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * y));
    endfunction

    function automatic real settle(input real x);
        case (cause)
            UP:      return shape(x, DEAD_UP, WN_UP, PEAK_UP);
            PD:      return shape(x, DEAD_PD, WN_PD, PEAK_PD);
            default: return shape(x, DEAD_FS, WN_FS, PEAK_FS);
        endcase
    endfunction

    initial begin
        running = 1'b0; warned_t = 1'b0; warned_v = 1'b0;
        t_start = 0.0; cause = UP;
        open = 1'b0; vsup = 0.0; vin = 0.0; v_last = 0.0; ft = 0.0;
        iout = 0.0; iatest = 0.0; iavdd = 0.0;
        section(1, 1.0 / (QZ1 * 2.0 * PI * FZ1), 1.0 / (2.0 * PI * FZ1) ** 2, 1.0 / (QP1 * 2.0 * PI * FP1), 1.0 / (2.0 * PI * FP1) ** 2);
        section(2, 1.0 / (QZ2 * 2.0 * PI * FZ2), 1.0 / (2.0 * PI * FZ2) ** 2, 1.0 / (QP2 * 2.0 * PI * FP2), 1.0 / (2.0 * PI * FP2) ** 2);
        section(3, 1.0 / (2.0 * PI * FZ3), 0.0, 1.0 / (2.0 * PI * FP3), 0.0);
        for (int k = 1; k <= 3; k++) begin x1[k] = 0.0; x2[k] = 0.0; y1[k] = 0.0; y2[k] = 0.0; end
    end

    // the latest of the three releases starts the output again
    always @(negedge pd)  if (running) begin t_start = $realtime * 1e-9; cause = PD; end
    always @(negedge fs)  if (running) begin t_start = $realtime * 1e-9; cause = FS; end

    always begin
        #(STEP);
        if (!running && avdd >= VMIN) begin
            running = 1'b1;
            t_start = $realtime * 1e-9;
            cause   = UP;
        end else if (running && avdd < VMIN) begin
            running = 1'b0;
            $display("dowref_rnm: AVDD %.3f V fell below %.2f V at %.3f us: IOUT held at zero until it passes %.2f V again",
                     avdd, VMIN, $realtime * 1e-3, VMIN);
        end
        if (running && !warned_v && avdd > VMAX) begin
            warned_v = 1'b1;
            $display("dowref_rnm: AVDD %.3f V above %.2f V at %.3f us: IOUT extrapolated outside the fitted range",
                     avdd, VMAX, $realtime * 1e-3);
        end
        if (avdd <= VMAX) warned_v = 1'b0;
        if (!warned_t && (temp_c < TMIN || temp_c > TMAX)) begin
            warned_t = 1'b1;
            $display("dowref_rnm: %.1f C outside -40 to 125 C at %.3f us: IOUT extrapolated outside the fitted range",
                     temp_c, $realtime * 1e-3);
        end
        if (temp_c >= TMIN && temp_c <= TMAX) warned_t = 1'b0;

        // the timer is reset in PD and FS and runs from each start; until it opens the
        // bypass ties the copies' gate to the loop's and the supply term is static: every
        // section holds AVDD, and starts from it at the opening
        open = running && pd === 1'b0 && fs === 1'b0 && $realtime * 1e-9 - t_start >= T_OPEN;
        if (open) begin
            // AVDD through the three sections in turn (written out: twice as fast in Icarus as a loop)
            vin = avdd;
            vsup = b0[1] * vin + b1[1] * x1[1] + b2[1] * x2[1] - a1[1] * y1[1] - a2[1] * y2[1];
            x2[1] = x1[1];  x1[1] = vin;  y2[1] = y1[1];  y1[1] = vsup;
            vin = vsup;
            vsup = b0[2] * vin + b1[2] * x1[2] + b2[2] * x2[2] - a1[2] * y1[2] - a2[2] * y2[2];
            x2[2] = x1[2];  x1[2] = vin;  y2[2] = y1[2];  y1[2] = vsup;
            vin = vsup;
            vsup = b0[3] * vin + b1[3] * x1[3] + b2[3] * x2[3] - a1[3] * y1[3] - a2[3] * y2[3];
            x2[3] = x1[3];  x1[3] = vin;  y2[3] = y1[3];  y1[3] = vsup;
        end else begin
            vsup = avdd;
            for (int k = 1; k <= 3; k++) begin x1[k] = avdd; x2[k] = avdd; y1[k] = avdd; y2[k] = avdd; end
        end
        ft = open ? C_FT * (avdd - v_last) / (STEP * 1e-9) : 0.0;
        v_last = avdd;

        if (running && pd !== 1'b1 && fs !== 1'b1 && pd !== 1'bx && fs !== 1'bx)
            iout = law(vsup, temp_c) * settle($realtime * 1e-9 - t_start) + ft;
        else
            iout = 0.0;
        iatest = (tsel === 1'b1) ? R_TEST * iout : 0.0;
        iavdd  = (pd === 1'b1) ? IPD : (running ? IQ + iout + iatest : 0.0);
    end

endmodule
