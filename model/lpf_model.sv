// Filter real-number model

`timescale 1ns/1fs

`include "lpf_model_parameters.svh"

// Parameters and their design values are listed in lpf_model_parameters.svh
module lpf_model #(
    `LPF_MODEL_PARAMETERS
) (
    input  logic [3:0] trim,
    input  real        vin,
    output real        n1,
    output real        vout
);

    localparam real PI = 3.14159265358979323846;

    // The phase of each Gm is measured at 1 MHz. A lag is held as a single
    // pole with that lag at 1 MHz, (1)/(1 + s TAU). A lead (a negative lag)
    // is held as a zero over a pole at LEAD_POLE_HZ, (1 + s TZ)/(1 + s TAU),
    // with the zero placed so that the pair leads by that phase at 1 MHz.
    localparam real LAG_HZ = 1.0e6;
    localparam real LEAD_POLE_HZ = 50.0e6;
    localparam real W_LAG = 2.0 * PI * LAG_HZ;
    localparam real TAU_LEAD = 1.0 / (2.0 * PI * LEAD_POLE_HZ);
    localparam real TAU1 = (lag1_deg >= 0.0) ? $tan(lag1_deg * PI / 180.0) / W_LAG : TAU_LEAD;
    localparam real TAU2 = (lag2_deg >= 0.0) ? $tan(lag2_deg * PI / 180.0) / W_LAG : TAU_LEAD;
    localparam real TZ1 = (lag1_deg >= 0.0) ? 0.0 : $tan(-lag1_deg * PI / 180.0 + $atan(W_LAG * TAU_LEAD)) / W_LAG;
    localparam real TZ2 = (lag2_deg >= 0.0) ? 0.0 : $tan(-lag2_deg * PI / 180.0 + $atan(W_LAG * TAU_LEAD)) / W_LAG;

    // Share of the pair's current that passes at once: out = K p + (1 - K) i,
    // with TAU di/dt = p - i, gives (1 + s K TAU)/(1 + s TAU), so K TAU = TZ
    localparam real K1 = (TAU1 > 0.0) ? TZ1 / TAU1 : 0.0;
    localparam real K2 = (TAU2 > 0.0) ? TZ2 / TAU2 : 0.0;

    // The common mode of the inputs reaches the output as
    // GCM_HF (s TCM)^2/(1 + s TCM)^2, which has magnitude gcm and phase
    // gcm_deg at 1 MHz. The phase of the shape is 180 - 2 atan(w TCM).
    localparam real XCM1 = (gcm1 > 0.0) ? $tan((180.0 - gcm1_deg) * PI / 360.0) : 0.0;
    localparam real XCM2 = (gcm2 > 0.0) ? $tan((180.0 - gcm2_deg) * PI / 360.0) : 0.0;
    localparam real TCM1 = XCM1 / W_LAG;
    localparam real TCM2 = XCM2 / W_LAG;
    localparam real GCM_HF1 = (XCM1 > 0.0) ? gcm1 * (1.0 + XCM1 * XCM1) / (XCM1 * XCM1) : 0.0;
    localparam real GCM_HF2 = (XCM2 > 0.0) ? gcm2 * (1.0 + XCM2 * XCM2) / (XCM2 * XCM2) : 0.0;

    // Total node capacitance
    localparam real CN1 = c1 + cp1;
    localparam real CN2 = c2 + cp2;

    // Time step: 5 ns, or the shortest lag or common-mode time constant when
    // that is shorter, which keeps every state inside the stable region of
    // RK4. Holding the input over a 5 ns step lowers the gain at 1 MHz by
    // only 4e-5. The step is a whole number of femtoseconds so that every
    // delay is exact.
    localparam real STEP_LIMIT_FS = 5.0e6;
    localparam real TAU_LAG = (TAU1 > 0.0 && (TAU2 <= 0.0 || TAU1 < TAU2)) ? TAU1 : TAU2;
    localparam real TAU_CM = (TCM1 > 0.0 && (TCM2 <= 0.0 || TCM1 < TCM2)) ? TCM1 : TCM2;
    localparam real TAU_SHORT_FS = 1.0e15 * ((TAU_LAG > 0.0 && (TAU_CM <= 0.0 || TAU_LAG < TAU_CM)) ? TAU_LAG : TAU_CM);
    localparam int  STEP_FS = (TAU_SHORT_FS > 0.0 && TAU_SHORT_FS < STEP_LIMIT_FS)
                              ? $rtoi(TAU_SHORT_FS) : $rtoi(STEP_LIMIT_FS);
    localparam real STEP_S = STEP_FS * 1.0e-15;
    localparam real STEP_NS = STEP_FS * 1.0e-6;

    // Transconductance at the present code
    real gm1_now, gm2_now;

    // Lagged OTA currents
    real i1, i2;

    // Common mode of each OTA's inputs after one and two low-pass sections
    real m1a, m1b, m2a, m2b;

    // Raised after every integration step, for benches that sample in step
    event stepped;

    function automatic real ladder(input int code);
        return r_fixed + r_lsb * (15 - code);
    endfunction

    // Check the parameters
    initial begin
        if (code_ref < 0 || code_ref > 15)
            $fatal(1, "lpf_model: code_ref = %0d is outside 0 to 15", code_ref);
        if (ladder(15) <= 0.0 || ladder(0) <= 0.0)
            $fatal(1, "lpf_model: the ladder R = r_fixed + r_lsb*(15 - code) is not positive at every code");
        if (CN1 <= 0.0 || CN2 <= 0.0)
            $fatal(1, "lpf_model: node capacitance is not positive");
        if (gm1 <= 0.0 || gm2 <= 0.0 || is1 <= 0.0 || is2 <= 0.0 || vs1 <= 0.0 || vs2 <= 0.0)
            $fatal(1, "lpf_model: gm, is and vs must be positive");
        if (go1 < 0.0 || go2 < 0.0)
            $fatal(1, "lpf_model: go must not be negative");
        if (lag1_deg <= -45.0 || lag1_deg >= 90.0 || lag2_deg <= -45.0 || lag2_deg >= 90.0)
            $fatal(1, "lpf_model: lag must lie in -45 to 90 degrees");
        if (gcm1 < 0.0 || gcm2 < 0.0)
            $fatal(1, "lpf_model: gcm must not be negative");
        if (gcm1 > 0.0 && (gcm1_deg <= 90.0 || gcm1_deg >= 180.0) || gcm2 > 0.0 && (gcm2_deg <= 90.0 || gcm2_deg >= 180.0))
            $fatal(1, "lpf_model: a common-mode Gm must have its phase between 90 and 180 degrees");
        if (STEP_FS < 1)
            $fatal(1, "lpf_model: a lag of %g and %g degrees needs a step under 1 fs", lag1_deg, lag2_deg);
    end

    // Follow the code with both Gm. An unknown code turns both OTAs off, so
    // that it shows in the output rather than being read as code 0.
    always @* begin
        if ($isunknown(trim)) begin
            gm1_now = 0.0;
            gm2_now = 0.0;
        end else begin
            gm1_now = gm1 * (ladder(code_ref) / ladder(trim)) ** exponent;
            gm2_now = gm2 * (ladder(code_ref) / ladder(trim)) ** exponent;
        end
    end

    // Current that each OTA's pair delivers, before the lag
    function automatic real pair_current(input real gm, input real is, input real vd);
        return is * $tanh(gm * vd / is);
    endfunction

    // Output current of one OTA and the time derivatives of its three states:
    // the lagged pair current i, and the common mode after one (a) and two (b)
    // low-pass sections, so that mode - 2 a + b is the twice high-passed
    // common mode. A zero time constant leaves its term algebraic or off.
    task automatic ota_current(
        input  real pair, input real mode, input real i_now, input real a_now, input real b_now,
        input  real tau, input real k, input real tcm, input real gcm_hf,
        output real out, output real di, output real da, output real db
    );
        if (tau > 0.0) begin
            out = k * pair + (1.0 - k) * i_now;
            di = (pair - i_now) / tau;
        end else begin
            out = pair;
            di = 0.0;
        end
        if (tcm > 0.0) begin
            da = (mode - a_now) / tcm;
            db = (a_now - b_now) / tcm;
        end else begin
            da = 0.0;
            db = 0.0;
        end
        out += gcm_hf * (mode - 2.0 * a_now + b_now);
    endtask

    // Time derivatives of the eight states
    task automatic derivatives(
        input  real vin_now, input real n1_now, input real vout_now, input real i1_now, input real i2_now,
        input  real m1a_now, input real m1b_now, input real m2a_now, input real m2b_now,
        output real dn1, output real dvout, output real di1, output real di2,
        output real dm1a, output real dm1b, output real dm2a, output real dm2b
    );
        real out1, out2;

        ota_current(pair_current(gm1_now, is1, vin_now - vout_now), 0.5 * (vin_now + vout_now) - vcm,
                    i1_now, m1a_now, m1b_now, TAU1, K1, TCM1, GCM_HF1, out1, di1, dm1a, dm1b);
        ota_current(pair_current(gm2_now, is2, n1_now - vout_now), 0.5 * (n1_now + vout_now) - vcm,
                    i2_now, m2a_now, m2b_now, TAU2, K2, TCM2, GCM_HF2, out2, di2, dm2a, dm2b);

        dn1 = (out1 - go1 * (n1_now - vcm)) / CN1;
        dvout = (out2 - go2 * (vout_now - vcm)) / CN2;
    endtask

    function automatic real clip(input real value, input real swing);
        if (value > vcm + swing)
            return vcm + swing;
        if (value < vcm - swing)
            return vcm - swing;
        return value;
    endfunction

    // Integrate with fourth-order Runge-Kutta, the input held over each step
    initial begin
        real vin_held, h;
        bit unknown_reported;
        real k1n, k1v, k1a, k1b, k2n, k2v, k2a, k2b, k3n, k3v, k3a, k3b, k4n, k4v, k4a, k4b;
        real k1c, k1d, k1e, k1f, k2c, k2d, k2e, k2f, k3c, k3d, k3e, k3f, k4c, k4d, k4e, k4f;

        n1 = vcm;
        vout = vcm;
        i1 = 0.0;
        i2 = 0.0;
        m1a = 0.0;
        m1b = 0.0;
        m2a = 0.0;
        m2b = 0.0;
        h = STEP_S;
        unknown_reported = 0;

        forever begin
            #(STEP_NS);

            // Report each stretch of unknown code once
            if ($isunknown(trim) && !unknown_reported)
                $display("lpf_model: trim = %b is unknown at %0.3f ns, both OTAs are off", trim, $realtime);
            unknown_reported = $isunknown(trim);

            vin_held = vin;
            derivatives(vin_held, n1, vout, i1, i2, m1a, m1b, m2a, m2b,
                        k1n, k1v, k1a, k1b, k1c, k1d, k1e, k1f);
            derivatives(vin_held, n1 + h / 2 * k1n, vout + h / 2 * k1v, i1 + h / 2 * k1a, i2 + h / 2 * k1b,
                        m1a + h / 2 * k1c, m1b + h / 2 * k1d, m2a + h / 2 * k1e, m2b + h / 2 * k1f,
                        k2n, k2v, k2a, k2b, k2c, k2d, k2e, k2f);
            derivatives(vin_held, n1 + h / 2 * k2n, vout + h / 2 * k2v, i1 + h / 2 * k2a, i2 + h / 2 * k2b,
                        m1a + h / 2 * k2c, m1b + h / 2 * k2d, m2a + h / 2 * k2e, m2b + h / 2 * k2f,
                        k3n, k3v, k3a, k3b, k3c, k3d, k3e, k3f);
            derivatives(vin_held, n1 + h * k3n, vout + h * k3v, i1 + h * k3a, i2 + h * k3b,
                        m1a + h * k3c, m1b + h * k3d, m2a + h * k3e, m2b + h * k3f,
                        k4n, k4v, k4a, k4b, k4c, k4d, k4e, k4f);

            // Stop each node at its swing limit, which the OTA can't drive past
            n1 = clip(n1 + h / 6 * (k1n + 2 * k2n + 2 * k3n + k4n), vs1);
            vout = clip(vout + h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v), vs2);
            i1 = i1 + h / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
            i2 = i2 + h / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
            m1a = m1a + h / 6 * (k1c + 2 * k2c + 2 * k3c + k4c);
            m1b = m1b + h / 6 * (k1d + 2 * k2d + 2 * k3d + k4d);
            m2a = m2a + h / 6 * (k1e + 2 * k2e + 2 * k3e + k4e);
            m2b = m2b + h / 6 * (k1f + 2 * k2f + 2 * k3f + k4f);
            -> stepped;
        end
    end

endmodule
