// gb_sequencer around the detector model

`timescale 1ns / 1ps

module gb_sequencer_model_tb;

    localparam real PERIOD = 1000.0 / 12.0;
    localparam real PI = 3.14159265358979;
    localparam real STEP = 0.1;
    localparam real CLOAD = 1.0e-12;
    localparam int  EDGE_LIMIT = 1200;
    localparam real TOLERANCE = 1.0e-4;
    localparam real RESET_LIMIT = 0.5e-3;
    localparam real TAU_LIMIT = 0.1e-9;

    // The held peak's closed form leaves out at most 2.8e-5 of tracking lag, 7e-6 for the
    // model's step at the crest and 1e-6 of droop, so 1e-4 still catches an offset of the wrong sign.
    localparam real PEAK_TOLERANCE = 1.0e-4;

    // Sample late enough for the netlist with unit cell delays too
    localparam real SETTLE_NS = 5.0;

    typedef enum int {OFF, WAKE, CAL, IDLE, ARM, INTEGRATE, SETTLE, HOLD, ILLEGAL} phase_t;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       PD = 1'b0;
    logic       START = 1'bx;
    logic [3:0] PERIODS = 4'bx;
    logic       MODE = 1'bx;
    logic       READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG;
    logic [3:0] BANK;
    logic       PEAK, TRACK;

    real        amplitude = 0.0;
    real        vin;
    real        vout;

    logic       clock_enable = 1'b1;
    int         passed = 0;
    int         failed = 0;
    logic [13:0] unknown_seen = '0;
    logic       reset_watch = 1'b0;

    gb_sequencer dut (.*);

    gb_detector_model #(.CLOAD(CLOAD), .STEP_NS(STEP)) model (
        .vin(vin), .pwron(PWRON), .conn(CONN), .reset(RESET), .integ(INTEG), .bank(BANK), .peak(PEAK),
        .track(TRACK), .vout(vout));

    // Run the burst clock on a fixed grid
    // Edges are placed at whole multiples of PERIOD from zero, so a clock that stops
    // and restarts still rises on the burst's upward zero crossings. A stopped clock
    // keeps its level.
    initial
        for (int k = 1; k <= EDGE_LIMIT + 200; k++) begin
            #(k * PERIOD - PERIOD / 2.0 - $realtime);
            if (clock_enable)
                CLK = 1'b0;
            #(k * PERIOD - $realtime);
            if (clock_enable)
                CLK = 1'b1;
        end

    // Drive the burst
    // Each value is written half a model step early and is the burst at the model's
    // next step, so the model samples the exact sine and never races the writer.
    initial begin
        vin = 0.0;
        #(STEP / 2.0);
        forever begin
            vin = amplitude * $sin(2.0 * PI * ($realtime + STEP / 2.0) / PERIOD);
            #(STEP);
        end
    end

    // Read the detector parameters
    real gm, compression, offset_a, offset_b, dead_charge, mirror_gain;
    real pedestal, cint_fixed, cint_bank, leakage;
    real peak_gain, peak_offset, peak_tau;

    task automatic read_params();
        string path;
        string line;
        string name;
        real   value;
        int    handle;
        int    seen;
        if (!$value$plusargs("gb_params=%s", path))
            $fatal(1, "sequencer model tb: no parameter file (+gb_params=FILE)");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "sequencer model tb: cannot open %s", path);
        seen = 0;
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s = %f", name, value) != 2)
                $fatal(1, "sequencer model tb: garbled line in %s: %s", path, line);
            seen++;
            if (name == "gm_a_per_v")
                gm = value;
            else if (name == "compression_per_v2")
                compression = value;
            else if (name == "offset_a_a")
                offset_a = value;
            else if (name == "offset_b_a")
                offset_b = value;
            else if (name == "dead_charge_c")
                dead_charge = value;
            else if (name == "mirror_gain")
                mirror_gain = value;
            else if (name == "pedestal_a")
                pedestal = value;
            else if (name == "cint_fixed_f")
                cint_fixed = value;
            else if (name == "cint_bank_f")
                cint_bank = value;
            else if (name == "leakage_a")
                leakage = value;
            else if (name == "peak_gain_ohm")
                peak_gain = value;
            else if (name == "peak_offset_v")
                peak_offset = value;
            else if (name == "peak_tau_s") begin
                // The held peak below leaves out the tracking lag, which stays below
                // (omega*tau)^2/2 = 2.8e-5 of the crest at this limit.
                if (value > TAU_LIMIT)
                    $fatal(1, "sequencer model tb: peak_tau_s must be at most %0.1e in %s", TAU_LIMIT, path);
                peak_tau = value;
            end
            else if (name == "dead_charge_log_c" || name.substr(0, 11) == "close_charge" ||
                     name.substr(0, 9) == "cint_cross") begin
                // The closed form below has none of these terms, so the file must hold them at zero.
                if (value != 0.0)
                    $fatal(1, "sequencer model tb: %s must be 0 in %s", name, path);
            end else if (name != "ceiling_v" && name != "reset_ohm" && name != "dead_peak_a")
                $fatal(1, "sequencer model tb: unknown parameter %s in %s", name, path);
        end
        $fclose(handle);
        if (seen != 25)
            $fatal(1, "sequencer model tb: %0d parameters in %s, 25 expected", seen, path);
    endtask

    // Charge that one half-wave rectifier passes in one burst period
    // The side draws gm*v*(1 - k*v^2) + standing, with standing = -offset, and conducts
    // from -phi to pi + phi of the burst phase, where peak*sin(phi) = u and u solves
    // gm*u*(1 - k*u^2) = standing. Integrating sin and sin^3 over that span gives
    //   Q = [gm*peak*2c - gm*k*peak^3*(2c - 2/3*c^3) + standing*(pi + 2*phi)] / omega,
    // c = cos(phi), of which the dead charge is withheld at the turn-on.
    function automatic real side_charge(input real peak, input real standing);
        real u;
        real phi;
        real c;
        real omega;
        real charge;
        u = standing / gm;
        repeat (4)
            u = u - (gm * u * (1.0 - compression * u * u) - standing) / (gm * (1.0 - 3.0 * compression * u * u));
        phi = $asin(u / peak);
        c = $cos(phi);
        omega = 2.0 * PI / (PERIOD * 1.0e-9);
        charge = (gm * peak * 2.0 * c
                  - gm * compression * peak * peak * peak * (2.0 * c - 2.0 / 3.0 * c * c * c)
                  + standing * (PI + 2.0 * phi)) / omega;
        return charge > dead_charge ? charge - dead_charge : 0.0;
    endfunction

    // Change of VOUT from the window's opening to the read at VALID
    // The pedestal flows over the whole window of n periods, and VOUT droops by the
    // leakage from the window's close to the read. With no offset, compression or dead
    // charge this is 2/pi * n * T * Ipk / C plus the pedestal.
    function automatic real expected_change(input int periods, input real vpp, input real droop_ns);
        real capacitance;
        real charge;
        capacitance = cint_fixed + cint_bank * periods + CLOAD;
        charge = mirror_gain * periods * (side_charge(vpp / 2.0, -offset_a) + side_charge(vpp / 2.0, -offset_b))
                 + pedestal * periods * PERIOD * 1.0e-9
                 - leakage * droop_ns * 1.0e-9;
        return charge / capacitance;
    endfunction

    // Held peak of a peak conversion
    // VOUT follows the target peak_offset + R*(pedestal + G*Irect) up and holds its crest.
    // Each side's rectified current crests at gm*Vp*(1 - k*Vp^2) less its offset, long after
    // its dead charge is taken. The tracking lag and the droop to the read are left out.
    function automatic real expected_peak(input real vpp);
        real crest;
        real side_a;
        real side_b;
        crest = gm * vpp / 2.0 * (1.0 - compression * vpp * vpp / 4.0);
        side_a = crest - offset_a;
        side_b = crest - offset_b;
        return peak_offset + peak_gain * (pedestal + mirror_gain * (side_a > side_b ? side_a : side_b));
    endfunction

    // Decode the output code
    // The window raises INTEG in integrate mode and TRACK in peak mode, and PEAK is
    // high only from ARM to the end of HOLD, so every other mix is illegal.
    function automatic phase_t decode();
        case ({READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, TRACK, PEAK})
            10'b0001_0010_00: return OFF;
            10'b0011_0010_00: return WAKE;
            10'b0010_1010_00: return CAL;
            10'b1010_1010_00: return IDLE;
            10'b0010_0100_00: return ARM;
            10'b0010_0100_01: return ARM;
            10'b0010_0101_00: return INTEGRATE;
            10'b0010_0100_11: return INTEGRATE;
            10'b1010_0000_00: return SETTLE;
            10'b1010_0000_01: return SETTLE;
            10'b1110_0000_00: return HOLD;
            10'b1110_0000_01: return HOLD;
            default:          return ILLEGAL;
        endcase
    endfunction

    function automatic bit converting(phase_t phase);
        return phase == ARM || phase == INTEGRATE || phase == SETTLE || phase == HOLD;
    endfunction

    function automatic int clamp(int periods, bit peak = 1'b0);
        if (peak)
            return periods < 2 ? 1 : 2;
        return periods < 4 ? 4 : periods > 8 ? 8 : periods;
    endfunction

    function automatic logic [3:0] thermometer(int periods);
        for (int i = 0; i < 4; i++)
            thermometer[i] = periods >= 5 + i;
    endfunction

    // Banks of a conversion, bank 0 alone in peak mode
    function automatic logic [3:0] held_bank(int periods, bit peak);
        return peak ? 4'b0000 : thermometer(periods);
    endfunction

    function automatic string mode_name(bit peak);
        return peak ? "peak" : "integrate";
    endfunction

    // A count that clamps elsewhere, to show that only the latched count acts
    function automatic logic [3:0] scrambled(int periods, bit peak);
        if (peak)
            return clamp(periods, 1'b1) == 1 ? 4'd15 : 4'd0;
        return clamp(periods) == 4 ? 4'd15 : 4'd0;
    endfunction

    task automatic note_unknowns();
        logic [13:0] outputs;
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK, PEAK, TRACK};
        if (reset_watch)
            for (int i = 0; i < 14; i++)
                if ($isunknown(outputs[i]))
                    unknown_seen[i] = 1'b1;
    endtask

    task automatic check(input bit ok, input string what);
        note_unknowns();
        if (ok) begin
            passed++;
            $display("  ok    %s", what);
        end else begin
            phase_t now;
            now = decode();
            failed++;
            $display("  FAIL  %s (t = %0.1f ns, phase %s)", what, $realtime, now.name());
        end
    endtask

    task automatic report();
        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    // Track phase lengths in CLK edges
    // The monitor samples SETTLE_NS after each edge and the tasks 1 ns later, so a task
    // always sees the lengths of the edge it woke on.
    int     edge_count = 0;
    phase_t phase_seen = OFF;
    int     run_length = 0;
    int     last_length [9];
    int     entered [9];
    int     illegal_codes = 0;
    int     bank_changes = 0;
    int     bank_released = 0;
    int     settle_wrong = 0;
    int     peak_moves = 0;
    logic [3:0] bank_seen;
    logic   peak_seen = 1'b0;

    always @(posedge CLK) begin
        phase_t now;
        #(SETTLE_NS);
        edge_count++;
        note_unknowns();
        now = decode();
        if (reset_watch && now == ILLEGAL)
            illegal_codes++;
        if (converting(now) && converting(phase_seen) && BANK !== bank_seen)
            bank_changes++;
        if (reset_watch && !converting(now) && BANK !== 4'b1111)
            bank_released++;
        if (reset_watch && PEAK !== peak_seen && (BANK === bank_seen || !(now == ARM && phase_seen == IDLE
                || now == IDLE && (phase_seen == SETTLE || phase_seen == HOLD) || now == OFF)))
            peak_moves++;
        peak_seen = PEAK;
        if (now == phase_seen)
            run_length++;
        else begin
            if (phase_seen == SETTLE && run_length != 1)
                settle_wrong++;
            last_length[phase_seen] = run_length;
            entered[now] = edge_count;
            phase_seen = now;
            run_length = 1;
        end
        bank_seen = BANK;
        if (edge_count > EDGE_LIMIT) begin
            check(1'b0, "edge limit reached");
            report();
        end
    end

    // Time the window and read VOUT at its opening and at VALID
    // The window is INTEG in integrate mode and TRACK in peak mode. VALID is read 0.2 ns
    // late, after the model's next step, and the droop of those 0.2 ns is in the expected change.
    realtime integ_rise, integ_fall, integ_width, valid_rise;
    real     vout_open, vout_valid;
    always @(posedge INTEG or posedge TRACK) begin
        integ_rise = $realtime;
        vout_open = vout;
    end
    always @(negedge INTEG or negedge TRACK) begin
        integ_fall = $realtime;
        integ_width = integ_fall - integ_rise;
    end
    always @(posedge VALID) begin
        valid_rise = $realtime;
        #0.2;
        vout_valid = vout;
    end

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
        #(SETTLE_NS + 1.0);
    endtask

    // Change inputs a quarter period after an edge
    task automatic after_edge();
        @(posedge CLK);
        #(PERIOD / 4.0);
    endtask

    task automatic wait_phase(input phase_t target, input int limit, output bit found);
        found = 1'b0;
        for (int i = 0; i < limit && !found; i++) begin
            edges(1);
            found = decode() == target;
        end
    endtask

    task automatic expect_phase(input phase_t target, input int limit);
        bit found;
        wait_phase(target, limit, found);
        check(found, $sformatf("%s reached within %0d edges", target.name(), limit));
    endtask

    task automatic check_off(input string when);
        check(decode() == OFF && !READY && !VALID && !PWRON && BANK === 4'b1111 && PEAK === 1'b0 && TRACK === 1'b0,
              {"outputs at OFF ", when});
    endtask

    // Check a wake from its first WAKE edge to IDLE
    task automatic check_wake(input string label);
        expect_phase(CAL, 8);
        check(last_length[WAKE] == 6, $sformatf("%s: WAKE lasts %0d periods, 6 expected", label, last_length[WAKE]));
        check(!READY && PRESET == 1'b0 && SAMPLE, $sformatf("%s: CAL samples with READY low", label));
        expect_phase(IDLE, 14);
        check(last_length[CAL] == 12, $sformatf("%s: CAL lasts %0d periods, 12 expected", label, last_length[CAL]));
        check(READY && !VALID && RESET && BANK === 4'b1111, $sformatf("%s: IDLE with READY, CINT reset, every bank", label));
    endtask

    // Run up to three conversions, START pins spacing periods apart
    // Each START pin rises just after an edge, its PERIODS and MODE are changed right after
    // the edge that takes it, and START stays high for start_high periods. With pulses, START
    // toggles every period after the first pin edge, so that edges are taken in ARM and
    // in INTEGRATE as well; they must be ignored.
    int     plan_periods [3];
    real    plan_vpp [3];
    bit     plan_peak [3];

    task automatic convert(input int count, input int spacing, input int start_high, input bit pulses,
                           input string label);
        int     periods [3];
        int     pin [3];
        int     taken [3];
        int     arm [3];
        int     open [3];
        int     close [3];
        int     valid [3];
        bit     settled [3];
        real    width [3];
        real    valid_delay [3];
        real    v_open [3];
        real    v_valid [3];
        real    droop [3];
        int     arms;
        int     index;
        int     last;
        int     bank_wrong;
        bit     from_hold;
        bit     valid_before;
        logic [3:0] bank_before;
        logic       peak_before;
        logic [3:0] bank_expected;
        logic       peak_expected;
        phase_t now;
        phase_t previous;
        string  name;
        real    expected;
        real    change;

        for (int k = 0; k < 3; k++) begin
            periods[k] = clamp(plan_periods[k], plan_peak[k]);
            pin[k] = k * spacing;
            taken[k] = -1;
            arm[k] = -1;
            open[k] = -1;
            close[k] = -1;
            valid[k] = -1;
            settled[k] = 1'b0;
            width[k] = 0.0;
            valid_delay[k] = 0.0;
            v_open[k] = 0.0;
            v_valid[k] = 0.0;
            droop[k] = 0.0;
        end
        last = pin[count - 1] + periods[count - 1] + 8;
        if (last < pin[count - 1] + start_high + 2)
            last = pin[count - 1] + start_high + 2;
        $display("%s", label);

        // first START just after an edge
        @(posedge CLK);
        #2.0;
        previous = decode();
        from_hold = previous == HOLD;
        valid_before = VALID;
        bank_before = BANK;
        peak_before = PEAK;
        arms = 0;
        bank_wrong = 0;
        amplitude = plan_vpp[0] / 2.0;
        PERIODS = 4'(plan_periods[0]);
        MODE = plan_peak[0];
        START = 1'b1;

        for (int step = 1; step <= last; step++) begin
            edges(1);
            now = decode();
            index = arms > 0 ? (arms > count ? count - 1 : arms - 1) : 0;

            // note the phase changes of each conversion
            if (now == IDLE && (previous == HOLD || previous == SETTLE) && arms < count)
                taken[arms] = step;
            if (now == ARM && previous != ARM) begin
                if (arms < count)
                    arm[arms] = step;
                arms++;
                index = arms > count ? count - 1 : arms - 1;
            end
            if (now == INTEGRATE && previous == ARM && open[index] < 0) begin
                open[index] = step;
                v_open[index] = vout_open;
            end
            if (previous == INTEGRATE && now != INTEGRATE && close[index] < 0) begin
                close[index] = step;
                width[index] = integ_width;
                settled[index] = now == SETTLE && !VALID;
            end
            if (VALID && !valid_before && valid[index] < 0) begin
                valid[index] = step;
                valid_delay[index] = valid_rise - integ_fall;
                v_valid[index] = vout_valid;
                droop[index] = valid_rise + 0.2 - integ_fall;
            end
            // the held count and mode of the last conversion stay until the next ARM
            bank_expected = 4'b1111;
            peak_expected = 1'b0;
            if (converting(now)) begin
                bank_expected = arms == 0 ? bank_before : held_bank(periods[index], plan_peak[index]);
                peak_expected = arms == 0 ? peak_before : plan_peak[index];
            end
            if (BANK !== bank_expected || PEAK !== peak_expected) begin
                bank_wrong++;
                $display("  BANK %b and PEAK %b in %s at edge %0d", BANK, PEAK, now.name(), step);
            end
            previous = now;
            valid_before = VALID;

            // set the burst of the next conversion while the input is open
            if (!CONN && arms < count)
                amplitude = plan_vpp[arms] / 2.0;

            // drive the next step
            for (int k = 0; k < count; k++) begin
                if (step == pin[k] && k > 0) begin
                    PERIODS = 4'(plan_periods[k]);
                    MODE = plan_peak[k];
                    START = 1'b1;
                end
                if (step == pin[k] + 3) begin
                    PERIODS = scrambled(plan_periods[k], plan_peak[k]);
                    MODE = !plan_peak[k];
                end
                if (step == pin[k] + start_high)
                    START = 1'b0;
            end
            if (pulses && step < 7)
                START = step % 2 == 0;
        end
        START = 1'b0;

        for (int k = 0; k < count; k++) begin
            name = $sformatf("%s, conversion %0d (%s, PERIODS %0d, %.3f Vpp)", label, k + 1,
                             mode_name(plan_peak[k]), plan_periods[k], plan_vpp[k]);
            if (k > 0 || from_hold) begin
                check(taken[k] - pin[k] == 3,
                      $sformatf("%s: START taken in HOLD %0d edges after its first sample, 2 expected",
                                name, taken[k] - pin[k] - 1));
                check(arm[k] - taken[k] == 1,
                      $sformatf("%s: IDLE after HOLD lasts %0d periods, 1 expected", name, arm[k] - taken[k]));
            end
            check(arm[k] - pin[k] == 4,
                  $sformatf("%s: ARM entered %0d edges after the first START sample, 3 expected",
                            name, arm[k] - pin[k] - 1));
            check(open[k] - pin[k] == 5,
                  $sformatf("%s: window opens %0d edges after the first START sample, 4 expected",
                            name, open[k] - pin[k] - 1));
            check(close[k] - open[k] == periods[k],
                  $sformatf("%s: INTEGRATE lasts %0d periods, %0d expected", name, close[k] - open[k], periods[k]));
            check(width[k] > periods[k] * PERIOD - 0.01 && width[k] < periods[k] * PERIOD + 0.01,
                  $sformatf("%s: %s width %0.3f ns, %0.3f ns expected", name, plan_peak[k] ? "TRACK" : "INTEG",
                            width[k], periods[k] * PERIOD));
            check(settled[k] && valid[k] - close[k] == 1,
                  $sformatf("%s: SETTLE with VALID low, VALID %0d edges after the window closes, 1 expected",
                            name, valid[k] - close[k]));
            check(valid_delay[k] > PERIOD - 2.0 && valid_delay[k] < PERIOD + 2.0,
                  $sformatf("%s: VALID rises %0.3f ns after the window closes, %0.3f ns expected",
                            name, valid_delay[k], PERIOD));
            if (k > 0)
                check(taken[k] - valid[k - 1] >= 1,
                      $sformatf("%s: previous VALID high %0d periods before START is taken, 1 at least",
                                name, taken[k] - valid[k - 1]));

            // VOUT against the closed form, its change in integrate mode and its level in peak mode
            check(v_open[k] > -RESET_LIMIT && v_open[k] < RESET_LIMIT,
                  $sformatf("%s: VOUT %0.6f mV as the window opens, within %0.1f mV", name, v_open[k] * 1.0e3,
                            RESET_LIMIT * 1.0e3));
            if (plan_peak[k]) begin
                expected = expected_peak(plan_vpp[k]);
                check(v_valid[k] > expected * (1.0 - PEAK_TOLERANCE) && v_valid[k] < expected * (1.0 + PEAK_TOLERANCE),
                      $sformatf("%s: VOUT %0.6f V held, %0.6f V expected, error %0.4f %%", name, v_valid[k], expected,
                                (v_valid[k] - expected) / expected * 100.0));
            end else begin
                expected = expected_change(periods[k], plan_vpp[k], droop[k]);
                change = v_valid[k] - v_open[k];
                check(change > expected * (1.0 - TOLERANCE) && change < expected * (1.0 + TOLERANCE),
                      $sformatf("%s: VOUT change %0.6f V, %0.6f V expected, error %0.4f %%", name, change, expected,
                                (change - expected) / expected * 100.0));
            end
        end
        check(arms == count, $sformatf("%s: %0d conversions armed, %0d expected", label, arms, count));
        check(bank_wrong == 0, $sformatf("%s: BANK or PEAK wrong on %0d of %0d edges", label, bank_wrong, last));
        check(decode() == HOLD && VALID && BANK === held_bank(periods[count - 1], plan_peak[count - 1])
              && PEAK === plan_peak[count - 1],
              $sformatf("%s: ends in HOLD with VALID and the held BANK and PEAK", label));
        edges(3);
    endtask

    task automatic plan(input int first_periods, input real first_vpp,
                        input int second_periods = 4, input real second_vpp = 0.0,
                        input int third_periods = 4, input real third_vpp = 0.0);
        plan_periods = '{first_periods, second_periods, third_periods};
        plan_vpp = '{first_vpp, second_vpp, third_vpp};
        plan_peak = '{1'b0, 1'b0, 1'b0};
    endtask

    // Put conversions of the plan in peak mode
    task automatic peak_modes(input bit first, input bit second = 1'b0, input bit third = 1'b0);
        plan_peak = '{first, second, third};
    endtask

    // Release OFF and count the edges to WAKE
    task automatic release_off(input bit use_reset, input bit clock_stopped);
        int released;
        bit found;
        if (!clock_stopped)
            after_edge();
        if (use_reset)
            RST_N = 1'b1;
        else
            PD = 1'b0;
        if (clock_stopped) begin
            #(3.0 * PERIOD);
            check(decode() == OFF, "OFF held after release while the clock is stopped");
            clock_enable = 1'b1;
        end
        released = edge_count;
        wait_phase(WAKE, 5, found);
        check(found && edge_count - released <= 3,
              $sformatf("PWRON %0d edges after release, 3 at most", edge_count - released));
    endtask

    // Force OFF from a phase, then release
    // The control is asserted a third of a period after an edge, and OFF is checked
    // SETTLE_NS later, long before the next edge. With the clock stopped, CLK stops
    // at the given level before the control is asserted and restarts only after release.
    task automatic force_off(input phase_t target, input bit stop_clock, input bit stop_level,
                             input bit use_reset, input bit peak = 1'b0);
        string how;
        how = use_reset ? "RST_N" : "PD";
        how = {how, " in ", target.name()};
        if (peak)
            how = {how, " of a peak conversion"};
        if (!stop_clock)
            how = {how, ", clock running"};
        else
            how = {how, stop_level ? ", clock stopped high" : ", clock stopped low"};
        $display("%s", how);

        // reach the phase, INTEGRATE in a later period of the window
        if (target == ARM || target == INTEGRATE || target == SETTLE) begin
            after_edge();
            PERIODS = peak ? 4'd2 : 4'd8;
            MODE = peak;
            amplitude = 0.75;
            START = 1'b1;
        end
        if (decode() != target)
            expect_phase(target, 20);
        if (target == INTEGRATE)
            edges(peak ? 1 : 4);
        START = 1'b0;
        check(decode() == target && PEAK === (peak && converting(target)), {"in the phase before ", how});
        #(PERIOD / 3.0 - SETTLE_NS - 1.0);

        if (stop_clock) begin
            wait (CLK === stop_level);
            clock_enable = 1'b0;
        end
        if (use_reset)
            RST_N = 1'b0;
        else
            PD = 1'b1;
        #(SETTLE_NS);
        check_off({"at once, ", how});

        if (stop_clock) begin
            #(10.0 * PERIOD);
            check(CLK === stop_level, "no CLK edge while OFF is held");
            check_off("after 10 periods with the clock stopped");
        end else begin
            edges(5);
            check_off("after 5 edges with the clock running");
        end
        release_off(use_reset, stop_clock);
    endtask

    // Assert reset on unknown flip-flops and inputs
    task automatic reset_test();
        bit found;
        int origin;
        $display("reset test, START pulses in WAKE and CAL");
        edges(2);
        $display("  outputs before reset: %b", {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK});
        #(PERIOD / 4.0);
        RST_N = 1'b0;
        #(SETTLE_NS);
        check(decode() == OFF && !READY && !VALID && !PWRON, "RST_N forces OFF before any edge");
        @(posedge CLK);
        reset_watch = 1'b1;
        edges(3);
        check_off("after 4 edges in reset");
        START = 1'b0;
        PERIODS = 4'd4;
        release_off(1'b1, 1'b0);

        // pulse START in WAKE and in CAL
        after_edge();
        START = 1'b1;
        after_edge();
        START = 1'b0;
        expect_phase(CAL, 8);
        check(last_length[WAKE] == 6, $sformatf("WAKE lasts %0d periods, 6 expected", last_length[WAKE]));
        edges(1);
        after_edge();
        START = 1'b1;
        after_edge();
        START = 1'b0;
        check(decode() == CAL && !READY, "START pulses fell in WAKE and CAL");

        // take START on the edge that ends CAL, and hold it
        origin = entered[CAL] + 9;
        while (edge_count < origin)
            after_edge();
        START = 1'b1;
        expect_phase(IDLE, 14);
        check(last_length[CAL] == 12, $sformatf("CAL lasts %0d periods, 12 expected", last_length[CAL]));
        check(entered[IDLE] == origin + 3, $sformatf("START taken %0d edges after CAL ends, 0 expected",
                                                       entered[IDLE] - origin - 3));
        wait_phase(ARM, 8, found);
        check(!found && decode() == IDLE && READY, "no ARM after START pulses in WAKE and CAL and a take on the CAL edge");
        START = 1'b0;
        edges(3);
    endtask

    initial begin
        read_params();
        $display("sequencer model tb: CLK period %0.3f ns, model step %0.2f ns, edge limit %0d", PERIOD, STEP, EDGE_LIMIT);
        reset_test();

        // clamped counts at 2, 1, 0.5 and 0.25 Vpp, the first from IDLE
        plan(0, 2.0);
        convert(1, 0, 12, 1'b0, "PERIODS 0 from IDLE, START held into HOLD");
        plan(3, 0.25);
        convert(1, 0, 8, 1'b1, "PERIODS 3 from HOLD, START edges in ARM and INTEGRATE");
        plan(9, 2.0);
        convert(1, 0, 4, 1'b0, "PERIODS 9 from HOLD");
        plan(8, 0.25);
        convert(1, 0, 8, 1'b1, "PERIODS 8 from HOLD, START edges in ARM and INTEGRATE");
        plan(4, 1.0);
        convert(1, 0, 4, 1'b0, "PERIODS 4 from HOLD");
        plan(15, 0.5);
        convert(1, 0, 4, 1'b0, "PERIODS 15 from HOLD");

        // OFF from every phase, by PD and by RST_N
        force_off(HOLD, 1'b0, 1'b0, 1'b0);
        force_off(WAKE, 1'b1, 1'b0, 1'b0);
        expect_phase(CAL, 8);
        check(last_length[WAKE] == 6, $sformatf("WAKE lasts %0d periods, 6 expected", last_length[WAKE]));
        edges(4);
        force_off(CAL, 1'b0, 1'b0, 1'b0);
        check_wake("wake after PD in CAL");
        force_off(IDLE, 1'b1, 1'b1, 1'b0);
        check_wake("wake after PD in IDLE");
        force_off(ARM, 1'b0, 1'b0, 1'b0);
        check_wake("wake after PD in ARM");
        force_off(INTEGRATE, 1'b1, 1'b0, 1'b0);
        check_wake("wake after PD in INTEGRATE");
        plan(6, 1.5);
        convert(1, 0, 4, 1'b0, "PERIODS 6 after PD in INTEGRATE");
        force_off(SETTLE, 1'b0, 1'b0, 1'b0);
        check_wake("wake after PD in SETTLE");
        force_off(INTEGRATE, 1'b0, 1'b0, 1'b1);
        check_wake("wake after RST_N in INTEGRATE");
        plan(5, 2.0);
        convert(1, 0, 4, 1'b0, "PERIODS 5 after RST_N in INTEGRATE");
        force_off(HOLD, 1'b1, 1'b1, 1'b1);
        check_wake("wake after RST_N in HOLD");

        // back to back at the shortest spacing
        plan(8, 2.0, 8, 0.25, 8, 2.0);
        convert(3, 13, 4, 1'b0, "back to back, PERIODS 8, START pins 13 periods apart");
        plan(4, 0.25, 4, 2.0);
        convert(2, 8, 4, 1'b0, "back to back, PERIODS 4, START pins 8 periods apart");

        // peak mode, clamped counts at 2, 0.25, 1 and 0.5 Vpp
        plan(0, 2.0);
        peak_modes(1'b1);
        convert(1, 0, 12, 1'b0, "peak, PERIODS 0 from HOLD, START held into HOLD");
        plan(2, 0.25);
        peak_modes(1'b1);
        convert(1, 0, 4, 1'b0, "peak, PERIODS 2 from HOLD");
        plan(15, 1.0);
        peak_modes(1'b1);
        convert(1, 0, 4, 1'b0, "peak, PERIODS 15 from HOLD");
        plan(1, 0.5);
        peak_modes(1'b1);
        convert(1, 0, 4, 1'b0, "peak, PERIODS 1 from HOLD");

        // integrate after peak, then mode changes back to back at the shortest spacing
        plan(4, 2.0);
        convert(1, 0, 4, 1'b0, "integrate, PERIODS 4 after a peak conversion");
        plan(8, 2.0, 2, 1.5, 4, 0.25);
        peak_modes(1'b0, 1'b1, 1'b0);
        convert(3, 12, 4, 1'b0, "integrate, peak, integrate, START pins 12 periods apart");
        plan(1, 2.0, 6, 0.25, 2, 0.75);
        peak_modes(1'b1, 1'b0, 1'b1);
        convert(3, 10, 4, 1'b0, "peak, integrate, peak, START pins 10 periods apart");

        // OFF in a peak conversion, then integrate
        force_off(INTEGRATE, 1'b0, 1'b0, 1'b0, 1'b1);
        check_wake("wake after PD in a peak window");
        plan(5, 1.0);
        convert(1, 0, 4, 1'b0, "integrate, PERIODS 5 after PD in a peak window");
        force_off(SETTLE, 1'b1, 1'b1, 1'b1, 1'b1);
        check_wake("wake after RST_N in SETTLE of a peak conversion");
        plan(7, 0.5);
        convert(1, 0, 4, 1'b0, "integrate, PERIODS 7 after RST_N in SETTLE of a peak conversion");

        $display("whole run");
        check(illegal_codes == 0, $sformatf("%0d illegal output codes", illegal_codes));
        check(bank_changes == 0, $sformatf("%0d BANK changes in ARM, INTEGRATE, SETTLE or HOLD", bank_changes));
        check(bank_released == 0, $sformatf("%0d edges with a bank released outside a conversion", bank_released));
        check(settle_wrong == 0, $sformatf("%0d SETTLE phases not one period long", settle_wrong));
        check(peak_moves == 0, $sformatf("%0d PEAK changes apart from BANK or off the edges into ARM and out of HOLD",
                                         peak_moves));
        report();
    end

endmodule
