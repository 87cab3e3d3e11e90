`timescale 1ns / 1ps

package logic_tally;

    int failures = 0;

    function automatic void check(string name, bit ok, string detail);
        if (!ok) failures++;
        $display("check %s: %s %s", name, ok ? "pass" : "FAIL", detail);
    endfunction

    // degrees to the 12-bit reading, 1/16 deg per lsb, saturated
    function automatic int quantise(real degrees);
        real lsb;
        lsb = $floor(degrees * 16.0 + 0.5);
        if (lsb > 2047.0) return 2047;
        if (lsb < -2048.0) return -2048;
        return $rtoi(lsb);
    endfunction

    // process spread of a wafer: rppd sheet (ohm/sq), rppd width delta (um), mim area capacitance (ff/um2)
    function automatic real rppd_scale(real sheet, real width_delta);
        return (sheet / 260.0) * 0.5 / (0.5 + width_delta);
    endfunction

    function automatic real body_scale(real width_delta);
        return (0.5 + width_delta) / 0.5;
    endfunction

    function automatic real mim_scale(real mim_area);
        return mim_area / 1.5;
    endfunction

    function automatic real absolute(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit is_number(real value);
        return value == value && value - value == 0.0;
    endfunction

endpackage


module wafer_run (
    input  logic       clk,
    input  logic       rst_n,
    input  int         known_set,
    input  int         index,
    input  real        sheet,
    input  real        width_delta,
    input  real        mim_area,
    input  real        vout,
    output real        vin,
    output logic [4:0] trim,
    output logic       done
);
    import logic_tally::*;

    localparam real PI = 3.14159265358979323846;
    localparam real SUPPLY = 1.2;
    localparam real AMPLITUDE = 0.02;
    // vin steps every 1 us from time zero and every tone has a whole number of steps a period, so a
    // model whose own time step divides 1 us sees the same samples in every period and settles exactly
    localparam real STEP_NS = 1000.0;
    localparam real READ_HZ = 1000.0;
    localparam real TARGET_HZ = 1000.0;
    localparam real LIMIT_PCT = 3.0;
    localparam int SEARCH_CYCLES = 5;

    // a tone is settled when two successive periods agree to this fraction
    localparam real SETTLE_TOLERANCE = 2.0e-5;
    localparam int SETTLE_PERIODS_MAX = 30;
    localparam int READ_SETTLE_PERIODS = 2;

    // peak and edge searches, in natural log of frequency and gain
    localparam real PEAK_SPAN = 0.05;
    localparam real EDGE_STEP = 0.02;
    localparam real EDGE_STEP_MAX = 0.3;
    localparam real EDGE_LEVEL_TOLERANCE = 1.0e-4;
    localparam real LOWEST_HZ = 250.0;
    localparam real HIGHEST_HZ = 4000.0;

    // known answers of the measurement itself
    localparam real KNOWN_OFFSET = 0.013;
    localparam real KNOWN_PEAK = 0.93;

    logic [11:0] phase = '0;
    logic start = 1'b0;
    logic busy;
    logic clipped;

    trim_calc calc (
        .clk(clk), .rst_n(rst_n), .phase(phase), .start(start), .load(1'b0), .code_in(5'd0),
        .trim(trim), .busy(busy), .clipped(clipped)
    );

    // tone state
    int samples = 1;
    real frequency = 0.0;
    int tones = 0;
    int periods_total = 0;
    bit unsettled = 1'b0;
    real unsettled_hz = 0.0;

    // synthetic output: 0 a fixed sine, 1 a band-pass of known centre and q
    int synthetic_kind = 0;
    real synthetic_gain = 1.0;
    real synthetic_phase_deg = 0.0;
    real synthetic_centre_hz = 1000.0;
    real synthetic_q = 1.0;

    function automatic real synthetic(real angle);
        real gain;
        real lead;
        real ratio;
        real real_part;
        real imaginary_part;

        if (synthetic_kind == 0) begin
            gain = synthetic_gain;
            lead = synthetic_phase_deg * PI / 180.0;
        end else begin
            ratio = frequency / synthetic_centre_hz;
            real_part = 1.0 - ratio * ratio;
            imaginary_part = ratio / synthetic_q;
            gain = KNOWN_PEAK * imaginary_part / $sqrt(real_part * real_part + imaginary_part * imaginary_part);
            lead = PI / 2.0 - $atan2(imaginary_part, real_part);
        end

        // a dc offset and two harmonics that the demodulation must reject
        return 0.5 * SUPPLY + KNOWN_OFFSET + AMPLITUDE * gain * $sin(angle + lead)
            + 0.1 * AMPLITUDE * $sin(3.0 * angle + 0.4) + 0.05 * AMPLITUDE * $cos(2.0 * angle);
    endfunction

    // tones lie on the grid of whole steps a period
    function automatic int grid_samples(real log_hz);
        int count;
        count = $rtoi(1.0e9 / ($exp(log_hz) * STEP_NS) + 0.5);
        return count < 16 ? 16 : count;
    endfunction

    function automatic real grid_log_hz(int count);
        return $ln(1.0e9 / (real'(count) * STEP_NS));
    endfunction

    // tone server: every tone runs in this one process, because Verilator inlines each task call
    // and a tone task called from every search step made the build several times larger
    event tone_request;
    event tone_done;
    int request_samples = 1;
    int request_settle = 0;
    real result_gain = 0.0;
    real result_phase_deg = 0.0;

    // vin holds the value of the middle of each step, so its fundamental is not delayed
    // by the half step of a sample-and-hold
    initial begin
        real sum_sin;
        real sum_cos;
        real angle;
        real sample;
        real half_step;
        real scale;
        real in_phase;
        real quadrature;
        real last_in_phase;
        real last_quadrature;
        real late;
        int periods;
        bit settled;

        forever begin
            @(tone_request);

            // every tone starts on the grid of whole steps from time zero
            late = $realtime - STEP_NS * $floor($realtime / STEP_NS);
            /* verilator lint_off ZERODLY */
            if (late > 0.0) #(STEP_NS - late);
            /* verilator lint_on ZERODLY */

            samples = request_samples;
            frequency = 1.0e9 / (real'(samples) * STEP_NS);
            half_step = PI / real'(samples);
            scale = 2.0 / (real'(samples) * AMPLITUDE * $sin(half_step) / half_step);
            in_phase = 0.0;
            quadrature = 0.0;
            settled = 1'b0;
            periods = 0;

            // settle periods, then one to compare with, then until two successive periods agree
            while (!settled && periods < request_settle + 1 + SETTLE_PERIODS_MAX) begin
                last_in_phase = in_phase;
                last_quadrature = quadrature;
                sum_sin = 0.0;
                sum_cos = 0.0;
                for (int k = 0; k < samples; k++) begin
                    angle = 2.0 * PI * real'(k) / real'(samples);
                    sample = known_set != 0 ? synthetic(angle) : vout;
                    sum_sin += sample * $sin(angle);
                    sum_cos += sample * $cos(angle);
                    vin = 0.5 * SUPPLY + AMPLITUDE * $sin(angle + half_step);
                    #(STEP_NS);
                end
                in_phase = sum_sin * scale;
                quadrature = sum_cos * scale;
                periods++;
                periods_total++;
                if (periods > request_settle + 1)
                    settled = $sqrt((in_phase - last_in_phase) ** 2 + (quadrature - last_quadrature) ** 2)
                        <= SETTLE_TOLERANCE * $sqrt(in_phase ** 2 + quadrature ** 2);
            end

            if (!settled && !unsettled) begin
                unsettled = 1'b1;
                unsettled_hz = frequency;
            end
            tones++;
            result_gain = $sqrt(in_phase ** 2 + quadrature ** 2);
            result_phase_deg = $atan2(quadrature, in_phase) * 180.0 / PI;
            -> tone_done;
        end
    end

    // complex gain vout/vin at one frequency, repeated period by period until it settles
    task automatic tone(input int count, input int settle_periods, output real gain, output real phase_deg);
        request_samples = count;
        request_settle = settle_periods;
        -> tone_request;
        @(tone_done);
        gain = result_gain;
        phase_deg = result_phase_deg;
    endtask

    task automatic log_gain(input int count, output real value);
        real gain;
        real phase_deg;

        tone(count, 0, gain, phase_deg);
        value = gain > 0.0 ? $ln(gain) : -1.0e3;
    endtask

    // one -3 dB point, by the secant method from a guess, finished by one step that is not measured
    task automatic band_edge(input real guess, input real away, input real level, input real peak_log_hz,
                             output real root, output bit found);
        int count;
        real x_last;
        real x_now;
        real x_next;
        real f_last;
        real f_now;

        found = 1'b0;
        root = guess;
        count = grid_samples(guess);
        x_last = grid_log_hz(count);
        log_gain(count, f_last);
        f_last -= level;

        // above the level the point lies further from the peak
        count = grid_samples(x_last + (f_last > 0.0 ? away : -away) * EDGE_STEP);
        x_now = grid_log_hz(count);
        log_gain(count, f_now);
        f_now -= level;

        for (int iteration = 0; iteration < 12; iteration++) begin
            if (f_now == f_last) return;
            x_next = x_now - f_now * (x_now - x_last) / (f_now - f_last);
            if (x_next - x_now > EDGE_STEP_MAX) x_next = x_now + EDGE_STEP_MAX;
            if (x_now - x_next > EDGE_STEP_MAX) x_next = x_now - EDGE_STEP_MAX;
            if ((x_next - peak_log_hz) * away <= 0.0) x_next = 0.5 * (x_now + peak_log_hz);
            if (absolute(f_now) < EDGE_LEVEL_TOLERANCE || grid_samples(x_next) == count) begin
                root = x_next;
                found = 1'b1;
                return;
            end
            x_last = x_now;
            f_last = f_now;
            count = grid_samples(x_next);
            x_now = grid_log_hz(count);
            log_gain(count, f_now);
            f_now -= level;
        end
    endtask

    // vertex of the parabola through three points
    task automatic parabola(input real x[3], input real y[3], output real curvature, output real vertex,
                            output real top);
        real lower;
        real upper;
        real slope;

        lower = (y[1] - y[0]) / (x[1] - x[0]);
        upper = (y[2] - y[1]) / (x[2] - x[1]);
        curvature = (upper - lower) / (x[2] - x[0]);
        slope = lower + curvature * (x[1] - x[0]);
        vertex = x[1] - slope / (2.0 * curvature);
        top = y[1] - slope * slope / (4.0 * curvature);
    endtask

    // centre frequency: geometric mean of the frequencies 3 dB below the peak of |vout/vin|
    task automatic centre(output real low_hz, output real high_hz, output real centre_hz, output real peak_gain,
                          output string problem);
        int n[3];
        real x[3];
        real y[3];
        real curvature;
        real vertex;
        real level;
        real middle_log;
        real span;
        bit located;
        real q;
        real offset;
        real low_log;
        real high_log;
        bit found;

        low_hz = $sqrt(-1.0);
        high_hz = low_hz;
        centre_hz = low_hz;
        peak_gain = low_hz;
        problem = "";

        // three tones about 1 kHz, widened and moved until they hold the peak, then again
        // close about the vertex until it lies near the middle tone
        middle_log = $ln(TARGET_HZ);
        span = PEAK_SPAN;
        located = 1'b0;
        for (int round = 0; round < 8 && !located; round++) begin
            if (middle_log < $ln(LOWEST_HZ) || middle_log > $ln(HIGHEST_HZ)) break;
            for (int k = 0; k < 3; k++) begin
                n[k] = grid_samples(middle_log + real'(k - 1) * span);
                x[k] = grid_log_hz(n[k]);
                log_gain(n[k], y[k]);
            end
            if (y[1] < y[0] || y[1] < y[2]) begin
                middle_log = y[2] > y[0] ? x[2] : x[0];
                span *= 2.0;
            end else begin
                parabola(x, y, curvature, vertex, level);
                if (!(curvature < 0.0)) begin
                    problem = "the peak of |vout/vin| is not curved";
                    return;
                end
                located = span <= PEAK_SPAN && absolute(vertex - x[1]) <= 0.5 * PEAK_SPAN;
                middle_log = vertex;
                span = PEAK_SPAN;
            end
        end
        if (!located) begin
            problem = "no peak of |vout/vin| between 250 Hz and 4 kHz";
            return;
        end
        peak_gain = $exp(level);

        // a band-pass of quality q is down by about 2 q^2 (ln f)^2 near its peak
        q = $sqrt(-curvature / 2.0);
        offset = $ln(1.0 / (2.0 * q) + $sqrt(1.0 + 1.0 / (4.0 * q * q)));
        level -= 0.5 * $ln(2.0);

        band_edge(vertex - offset, -1.0, level, vertex, low_log, found);
        if (!found) begin
            problem = "no -3 dB point below the peak";
            return;
        end
        band_edge(vertex + offset, 1.0, level, vertex, high_log, found);
        if (!found) begin
            problem = "no -3 dB point above the peak";
            return;
        end

        low_hz = $exp(low_log);
        high_hz = $exp(high_log);
        centre_hz = $sqrt(low_hz * high_hz);
    endtask

    // known answers in two sets that run side by side: fixed sines, a reading and one band-pass
    // of known centre and q, then a second band-pass
    task automatic known_answers(input int set);
        real gain;
        real phase_deg;
        real expected_phase;
        real ratio;
        real low_hz;
        real high_hz;
        real centre_hz;
        real peak_gain;
        real half_band;
        real expected_low;
        real expected_high;
        string problem;
        bit ok;

        if (set == 1) begin
            synthetic_kind = 0;
            synthetic_gain = 0.5;
            synthetic_phase_deg = 30.0;
            tone(grid_samples($ln(1000.0)), 0, gain, phase_deg);
            ok = absolute(gain - 0.5) <= 1.0e-5 && absolute(phase_deg - 30.0) <= 1.0e-3 && !unsettled;
            check("tone_known_lead", ok, $sformatf("gain %.6f phase %.4f deg at %.3f Hz, known 0.5 and 30 deg",
                gain, phase_deg, frequency));

            synthetic_gain = 2.5;
            synthetic_phase_deg = -60.0;
            tone(grid_samples($ln(1618.0)), 0, gain, phase_deg);
            ok = absolute(gain - 2.5) <= 2.5e-5 && absolute(phase_deg + 60.0) <= 1.0e-3 && !unsettled;
            check("tone_known_lag", ok, $sformatf("gain %.6f phase %.4f deg at %.3f Hz, known 2.5 and -60 deg",
                gain, phase_deg, frequency));

            synthetic_kind = 1;
            synthetic_centre_hz = 1234.5;
            synthetic_q = 0.8;
            tone(grid_samples($ln(READ_HZ)), 0, gain, phase_deg);
            ratio = synthetic_centre_hz / frequency;
            expected_phase = $atan(synthetic_q * (ratio - 1.0 / ratio)) * 180.0 / PI;
            ok = absolute(phase_deg - expected_phase) <= 1.0e-3;
            check("reading_known", ok, $sformatf("phase %.4f deg of a band-pass at 1234.5 Hz, q 0.8, known %.4f deg",
                phase_deg, expected_phase));

            ok = quantise(30.0) == 480 && quantise(-0.03) == 0 && quantise(-0.04) == -1 && quantise(0.04) == 1
                && quantise(200.0) == 2047 && quantise(-200.0) == -2048;
            check("quantise_known", ok, $sformatf("30, -0.03, -0.04, 0.04, 200 and -200 deg give %0d %0d %0d %0d %0d %0d",
                quantise(30.0), quantise(-0.03), quantise(-0.04), quantise(0.04), quantise(200.0), quantise(-200.0)));
        end

        synthetic_kind = 1;
        synthetic_centre_hz = set == 1 ? 1234.5 : 870.0;
        synthetic_q = set == 1 ? 0.8 : 1.25;
        centre(low_hz, high_hz, centre_hz, peak_gain, problem);
        half_band = 1.0 / (2.0 * synthetic_q);
        expected_low = synthetic_centre_hz * (-half_band + $sqrt(1.0 + half_band * half_band));
        expected_high = synthetic_centre_hz * (half_band + $sqrt(1.0 + half_band * half_band));
        ok = problem == "" && !unsettled && is_number(centre_hz)
            && absolute(low_hz / expected_low - 1.0) <= 1.0e-4 && absolute(high_hz / expected_high - 1.0) <= 1.0e-4
            && absolute(centre_hz / synthetic_centre_hz - 1.0) <= 1.0e-4
            && absolute(peak_gain / KNOWN_PEAK - 1.0) <= 1.0e-3;
        check($sformatf("centre_known_%0d", set), ok, $sformatf(
            "%.3f and %.3f Hz, centre %.3f Hz, peak %.5f, known %.3f, %.3f, %.3f Hz and %.5f%s",
            low_hz, high_hz, centre_hz, peak_gain, expected_low, expected_high, synthetic_centre_hz, KNOWN_PEAK,
            problem == "" ? "" : {", ", problem}));
    endtask

    task automatic trim_wafer();
        real gain;
        real phase_deg;
        real low_hz;
        real high_hz;
        real centre_hz;
        real peak_gain;
        real error_pct;
        string problem;
        int reading;
        int cycles;
        bit ok;

        // reading at code 13, settled from power-up
        tone(grid_samples($ln(READ_HZ)), READ_SETTLE_PERIODS, gain, phase_deg);
        reading = is_number(phase_deg) ? quantise(phase_deg) : 0;

        @(negedge clk);
        phase = reading[11:0];
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (busy && cycles < 64) begin
            @(negedge clk);
            cycles++;
        end
        check($sformatf("search_cycles_wafer%0d", index), cycles == SEARCH_CYCLES && !busy,
            $sformatf("busy for %0d cycles, %0d expected", cycles, SEARCH_CYCLES));

        centre(low_hz, high_hz, centre_hz, peak_gain, problem);
        if (problem == "" && unsettled)
            problem = $sformatf("the tone at %.3f Hz did not settle to %g in %0d periods", unsettled_hz,
                SETTLE_TOLERANCE, SETTLE_PERIODS_MAX);
        check($sformatf("measurement_wafer%0d", index), problem == "" && is_number(phase_deg),
            problem == "" ? $sformatf("%0d tones settled in %0d periods, -3 dB points %.3f and %.3f Hz, peak gain %.5f",
                tones, periods_total, low_hz, high_hz, peak_gain) : problem);

        error_pct = 100.0 * (centre_hz / TARGET_HZ - 1.0);
        ok = problem == "" && is_number(error_pct) && absolute(error_pct) <= LIMIT_PCT;
        if (!ok) failures++;
        $display("wafer %0d: rsh %.1f dw %.3f cm %.3f rppd_scale %.5f body_scale %.5f mim_scale %.5f phase_deg %.4f phase_lsb %0d code %0d clipped %0d f0_hz %.3f error_pct %.3f %s",
            index, sheet, width_delta, mim_area, rppd_scale(sheet, width_delta), body_scale(width_delta),
            mim_scale(mim_area), phase_deg, reading, trim,
            clipped, centre_hz, error_pct, ok ? "pass" : "FAIL");
    endtask

    initial begin
        done = 1'b0;
        vin = 0.5 * SUPPLY;
        @(posedge rst_n);
        @(negedge clk);
        if (known_set == 0)
            check($sformatf("reset_wafer%0d", index), trim == 5'd13 && !busy && !clipped,
                $sformatf("trim %0d busy %0d clipped %0d after reset, 13 0 0 expected", trim, busy, clipped));

        if (known_set != 0) known_answers(known_set);
        else trim_wafer();
        done = 1'b1;
    end

endmodule


module logic_tb;
    import logic_tally::*;

    `include "trim_thresholds.svh"

    localparam int WAFERS = 15;
    localparam int SEARCH_CYCLES = 5;
    localparam real TIME_LIMIT_NS = 3.0e8;

    // rppd sheet (ohm/sq), rppd width delta (um) and mim area capacitance (ff/um2) of each wafer:
    // the eight process corners, the nominal wafer and six points inside, two of them near the corners
    // that read the lowest and the highest codes
    function automatic real wafer_sheet(int wafer);
        if (wafer < 8) return wafer[2] ? 285.0 : 235.0;
        case (wafer)
            8: return 260.0;
            9, 11: return 247.5;
            10, 12: return 272.5;
            13: return 280.0;
            default: return 240.0;
        endcase
    endfunction

    function automatic real wafer_width(int wafer);
        if (wafer < 8) return wafer[1] ? 0.03 : -0.03;
        case (wafer)
            8: return 0.0;
            9, 12: return -0.015;
            10, 11: return 0.015;
            13: return -0.025;
            default: return 0.025;
        endcase
    endfunction

    function automatic real wafer_mim(int wafer);
        if (wafer < 8) return wafer[0] ? 1.65 : 1.35;
        case (wafer)
            8: return 1.5;
            9, 10: return 1.425;
            11, 12: return 1.575;
            13: return 1.62;
            default: return 1.38;
        endcase
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [WAFERS+1:0] done;

    // 20 mhz tester clock; every input changes on the falling edge
    always #25 clk = ~clk;

    logic calc_rst_n = 1'b1;
    logic [11:0] calc_phase = '0;
    logic calc_start = 1'b0;
    logic calc_load = 1'b0;
    logic [4:0] calc_code = '0;
    logic [4:0] calc_trim;
    logic calc_busy;
    logic calc_clipped;

    trim_calc calc (
        .clk(clk), .rst_n(calc_rst_n), .phase(calc_phase), .start(calc_start), .load(calc_load),
        .code_in(calc_code), .trim(calc_trim), .busy(calc_busy), .clipped(calc_clipped)
    );

    for (genvar set = 1; set <= 2; set++) begin : known
        real vin;
        logic [4:0] trim;

        wafer_run run (
            .clk(clk), .rst_n(rst_n), .known_set(set), .index(WAFERS + set - 1), .sheet(260.0), .width_delta(0.0),
            .mim_area(1.5), .vout(0.0), .vin(vin), .trim(trim), .done(done[WAFERS + set - 1])
        );
    end

    for (genvar w = 0; w < WAFERS; w++) begin : wafer
        real supply = 1.2;
        real ground = 0.0;
        real reference = 1.0e-6;
        real vin;
        real vout;
        real vcm;
        logic [4:0] trim;

        biquad_rnm #(
            .RPPD_SCALE(rppd_scale(wafer_sheet(w), wafer_width(w))),
            .BODY_SCALE(body_scale(wafer_width(w))),
            .MIM_SCALE(mim_scale(wafer_mim(w)))
        ) model (
            .vdd(supply), .vss(ground), .ibias(reference), .vin(vin), .vout(vout), .vcm(vcm),
            .mode(3'b001), .trim(trim)
        );

        wafer_run run (
            .clk(clk), .rst_n(rst_n), .known_set(0), .index(w), .sheet(wafer_sheet(w)),
            .width_delta(wafer_width(w)), .mim_area(wafer_mim(w)), .vout(vout), .vin(vin), .trim(trim),
            .done(done[w])
        );
    end

    function automatic int threshold(int code);
        return int'(code_threshold(code[4:0]));
    endfunction

    // a reading in the middle of a code's interval
    function automatic int middle(int code);
        return (threshold(code) + threshold(code + 1)) / 2;
    endfunction

    task automatic start_search(input int reading);
        @(negedge clk);
        calc_phase = reading[11:0];
        calc_start = 1'b1;
        @(negedge clk);
        calc_start = 1'b0;
    endtask

    task automatic wait_idle(output int cycles);
        cycles = 0;
        while (calc_busy && cycles < 64) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic search(input int reading, output int cycles);
        start_search(reading);
        wait_idle(cycles);
    endtask

    task automatic load_code(input int code);
        @(negedge clk);
        calc_code = code[4:0];
        calc_load = 1'b1;
        @(negedge clk);
        calc_load = 1'b0;
    endtask

    task automatic reset_checks();
        rst_n = 1'b0;
        calc_rst_n = 1'b0;
        #5;
        check("reset_async", calc_trim == 5'd13 && !calc_busy && !calc_clipped,
            $sformatf("trim %0d busy %0d clipped %0d with rst_n low before a clock edge, 13 0 0 expected",
                calc_trim, calc_busy, calc_clipped));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        calc_rst_n = 1'b1;
        @(negedge clk);
        check("reset", calc_trim == 5'd13 && !calc_busy && !calc_clipped,
            $sformatf("trim %0d busy %0d clipped %0d after reset, 13 0 0 expected", calc_trim, calc_busy, calc_clipped));
    endtask

    task automatic reload_checks();
        load_code(21);
        check("reload_load", calc_trim == 5'd21, $sformatf("trim %0d after a load of 21", calc_trim));

        // asynchronous, away from both clock edges
        @(posedge clk);
        #10;
        calc_rst_n = 1'b0;
        #5;
        check("reload_reset", calc_trim == 5'd13, $sformatf("trim %0d with rst_n low, 13 expected", calc_trim));
        @(negedge clk);
        calc_rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check("reload_held", calc_trim == 5'd13, $sformatf("trim %0d after reset with no load, 13 expected", calc_trim));

        load_code(21);
        check("reload_again", calc_trim == 5'd21, $sformatf("trim %0d after the load is repeated, 21 expected",
            calc_trim));
    endtask

    task automatic start_while_busy_check();
        int cycles;
        int idle_busy;

        start_search(middle(20));
        calc_phase = 12'(middle(5));
        calc_start = 1'b1;
        @(negedge clk);
        calc_start = 1'b0;
        wait_idle(cycles);
        idle_busy = 0;
        repeat (8) begin
            @(negedge clk);
            if (calc_busy) idle_busy++;
        end
        cycles += 1;
        check("start_while_busy", cycles == SEARCH_CYCLES && calc_trim == 5'd20 && idle_busy == 0,
            $sformatf("busy %0d cycles, trim %0d, busy %0d cycles afterwards, 5 cycles, code 20 and 0 expected",
                cycles, calc_trim, idle_busy));
    endtask

    task automatic back_to_back_check();
        int first_cycles;
        int second_cycles;
        int first_code;

        search(middle(24), first_cycles);
        first_code = int'(calc_trim);
        calc_phase = 12'(middle(3));
        calc_start = 1'b1;
        @(negedge clk);
        calc_start = 1'b0;
        wait_idle(second_cycles);
        check("back_to_back", first_cycles == SEARCH_CYCLES && first_code == 24 && second_cycles == SEARCH_CYCLES
            && calc_trim == 5'd3 && !calc_clipped,
            $sformatf("first code %0d in %0d cycles, second code %0d in %0d cycles, 24 and 3 in 5 expected",
                first_code, first_cycles, calc_trim, second_cycles));
    endtask

    task automatic bad_reading_checks();
        int readings[4] = '{1440, -1440, -2048, 2047};
        int cycles;
        int expected;

        foreach (readings[i]) begin
            expected = readings[i] > 0 ? 31 : 0;
            search(readings[i], cycles);
            check($sformatf("bad_reading_%03h", readings[i][11:0]), calc_trim == expected[4:0] && calc_clipped
                && cycles == SEARCH_CYCLES,
                $sformatf("reading 12'h%03h gives code %0d clipped %0d in %0d cycles, %0d clipped in 5 expected",
                    readings[i][11:0], calc_trim, calc_clipped, cycles, expected));
            search(middle(11), cycles);
            check($sformatf("good_after_%03h", readings[i][11:0]), calc_trim == 5'd11 && !calc_clipped,
                $sformatf("code %0d clipped %0d, 11 not clipped expected", calc_trim, calc_clipped));
        end
    endtask

    // every threshold: a reading on it keeps the code below, one lsb above takes the code
    task automatic threshold_checks();
        int cycles;
        int on_cycles;
        int on_code;
        int on_clipped;

        for (int code = 0; code < 32; code++) begin
            search(threshold(code), on_cycles);
            on_code = int'(calc_trim);
            on_clipped = int'(calc_clipped);
            search(threshold(code) + 1, cycles);
            check($sformatf("threshold_%0d", code), on_code == (code > 0 ? code - 1 : 0)
                && on_clipped == int'(code == 0) && calc_trim == code[4:0] && !calc_clipped
                && on_cycles == SEARCH_CYCLES && cycles == SEARCH_CYCLES,
                $sformatf("reading %0d gives code %0d clipped %0d, %0d gives code %0d clipped %0d, in %0d and %0d cycles",
                    threshold(code), on_code, on_clipped, threshold(code) + 1, calc_trim, calc_clipped, on_cycles,
                    cycles));
        end

        search(int'(RANGE_HIGH), on_cycles);
        on_code = int'(calc_trim);
        on_clipped = int'(calc_clipped);
        search(int'(RANGE_HIGH) + 1, cycles);
        check("range_high", on_code == 31 && on_clipped == 0 && calc_trim == 5'd31 && calc_clipped
            && on_cycles == SEARCH_CYCLES && cycles == SEARCH_CYCLES,
            $sformatf("reading %0d gives code %0d clipped %0d, %0d gives code %0d clipped %0d, in %0d and %0d cycles",
                int'(RANGE_HIGH), on_code, on_clipped, int'(RANGE_HIGH) + 1, calc_trim, calc_clipped, on_cycles,
                cycles));
    endtask

    initial begin
        #10;
        reset_checks();
        reload_checks();
        start_while_busy_check();
        back_to_back_check();
        bad_reading_checks();
        threshold_checks();

        wait (&done);
        $display("wafers = %0d", WAFERS);
        $display("failures = %0d", failures);
        $display("logic bench finished");
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $display("error: the bench did not finish in %.0f ms of simulated time", TIME_LIMIT_NS / 1.0e6);
        $finish;
    end

endmodule
