`timescale 1ns / 1ps

// the model bench's fit at tt, the defaults of the model and of its benches
package dowref_rnm_tt;
    localparam real I300 = 10.607e-6, ALPHA = 0.2865, IFALL = 0.1549e-6, TFALL = 41.22;
    localparam real GAMMA = -0.03256, R_TEST = 1.0, IQ = 54.2e-6, IPD = 4.76e-9;
    localparam real DEAD_UP = 0.0, WN_UP = 1.126e6, PEAK_UP = 1.056;
    localparam real DEAD_PD = 0.0, WN_PD = 2.088e6, PEAK_PD = 1.327;
    localparam real DEAD_FS = 0.0, WN_FS = 6.711e6, PEAK_FS = 1.445;
    localparam real T_OPEN = 21.44e-6, TAU1 = 2.512e-6, TAU2 = 0.1259e-6;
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
    // the copies' gate filter: bypassed for T_OPEN after each start, then two real poles
    parameter real T_OPEN  = dowref_rnm_tt::T_OPEN,  // s, start to the bypass opening
    parameter real TAU1    = dowref_rnm_tt::TAU1,    // s, the filter's time constants
    parameter real TAU2    = dowref_rnm_tt::TAU2,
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
    real    v1, v2;          // V, AVDD through the first and both sections

    // one step of each first-order section
    localparam real K1 = 1.0 - $exp(-STEP * 1e-9 / TAU1), K2 = 1.0 - $exp(-STEP * 1e-9 / TAU2);

    // the power law of uCox VT^2, less a fall that grows exponentially hot
    // (doc/failures.md, F18), times a linear supply term; v is AVDD through the filter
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
        open = 1'b0; v1 = 0.0; v2 = 0.0;
        iout = 0.0; iatest = 0.0; iavdd = 0.0;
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

        // the timer is reset in PD and FS and runs from each start
        open = running && pd === 1'b0 && fs === 1'b0 && $realtime * 1e-9 - t_start >= T_OPEN;
        if (open) begin
            v1 = v1 + K1 * (avdd - v1);
            v2 = v2 + K2 * (v1 - v2);
        end else begin
            v1 = avdd;
            v2 = avdd;
        end

        if (running && pd !== 1'b1 && fs !== 1'b1 && pd !== 1'bx && fs !== 1'bx)
            iout = law(v2, temp_c) * settle($realtime * 1e-9 - t_start);
        else
            iout = 0.0;
        iatest = (tsel === 1'b1) ? R_TEST * iout : 0.0;
        iavdd  = (pd === 1'b1) ? IPD : (running ? IQ + iout + iatest : 0.0);
    end

endmodule
