// gb_sequencer testbench

`timescale 1ns / 1ps

module gb_sequencer_tb;

    localparam real PERIOD = 1000.0 / 12.0;
    localparam int EDGE_LIMIT = 20000;

    // Sample late enough for the netlist with unit cell delays too
    localparam real SETTLE = 5.0;

    typedef enum int {OFF, WAKE, CAL, IDLE, ARM, INTEGRATE, HOLD, ILLEGAL} phase_t;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       PD = 1'b0;
    logic       START;
    logic [3:0] PERIODS;
    logic       MODE;
    logic       READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG;
    logic [3:0] BANK;
    logic       PEAK, TRACK;

    logic       clock_enable = 1'b1;
    int         passed = 0;
    int         failed = 0;
    int         reset_unknown = 0;

    gb_sequencer dut (.*);

    // Run the burst clock
    always begin
        #(PERIOD / 2.0);
        if (clock_enable)
            CLK = ~CLK;
    end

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
            10'b1010_0000_00: return HOLD;
            10'b1010_0000_01: return HOLD;
            10'b1110_0000_00: return HOLD;
            10'b1110_0000_01: return HOLD;
            default:          return ILLEGAL;
        endcase
    endfunction

    function automatic bit converting(phase_t phase);
        return phase == ARM || phase == INTEGRATE || phase == HOLD;
    endfunction

    function automatic logic [3:0] thermometer(int periods);
        for (int i = 0; i < 4; i++)
            thermometer[i] = periods >= 5 + i;
    endfunction

    // Banks of a conversion, bank 0 alone in peak mode
    function automatic logic [3:0] held_bank(int periods, bit peak);
        return peak ? 4'b0000 : thermometer(periods);
    endfunction

    function automatic int clamp(int periods, bit peak);
        if (peak)
            return periods < 2 ? 1 : 2;
        return periods < 4 ? 4 : periods > 8 ? 8 : periods;
    endfunction

    function automatic string mode_name(bit peak);
        return peak ? "peak" : "integrate";
    endfunction

    task automatic check(input bit ok, input string what);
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

    // Track phase lengths in CLK edges
    // The monitor samples SETTLE after each edge and the tasks below 1 ns later,
    // so a task always sees the lengths of the edge it woke on.
    int     edge_count = 0;
    phase_t phase_seen = OFF;
    int     run_length = 0;
    int     last_length [8];
    int     entered [8];
    int     illegal_codes = 0;
    int     bank_changes = 0;
    int     bank_released = 0;
    int     valid_wrong = 0;
    int     peak_moves = 0;
    logic [3:0] bank_seen;
    logic   peak_seen = 1'b0;

    always @(posedge CLK) begin
        phase_t now;
        #(SETTLE);
        edge_count++;
        now = decode();
        if (now == ILLEGAL)
            illegal_codes++;
        if (converting(now) && converting(phase_seen)
                && BANK !== bank_seen)
            bank_changes++;

        // PEAK moves only with BANK, into ARM, out of HOLD or into OFF
        if (PEAK !== peak_seen && (BANK === bank_seen || !(now == ARM && phase_seen == IDLE
                || now == IDLE && phase_seen == HOLD || now == OFF)))
            peak_moves++;
        peak_seen = PEAK;
        if (now == phase_seen)
            run_length++;
        else begin
            last_length[phase_seen] = run_length;
            entered[now] = edge_count;
            phase_seen = now;
            run_length = 1;
        end
        bank_seen = BANK;

        // Check BANK outside a conversion and VALID in HOLD
        if (!converting(now) && BANK !== 4'b1111)
            bank_released++;
        if (now == HOLD && VALID !== (run_length > 1))
            valid_wrong++;

        if (edge_count > EDGE_LIMIT) begin
            check(1'b0, "edge limit reached");
            $display("%0d passed, %0d failed", passed, failed);
            $finish(0);
        end
    end

    // Time the integration and tracking windows
    realtime integ_rise, integ_width, valid_rise, integ_fall;
    realtime track_rise, track_width, track_fall;
    int      integ_in_peak = 0;
    int      track_in_integrate = 0;
    always @(posedge INTEG) begin
        integ_rise = $realtime;
        if (PEAK !== 1'b0)
            integ_in_peak++;
    end
    always @(negedge INTEG) begin
        integ_fall = $realtime;
        integ_width = integ_fall - integ_rise;
    end
    always @(posedge TRACK) begin
        track_rise = $realtime;
        if (PEAK !== 1'b1)
            track_in_integrate++;
    end
    always @(negedge TRACK) begin
        track_fall = $realtime;
        track_width = track_fall - track_rise;
    end
    always @(posedge VALID) valid_rise = $realtime;

    // Count gated clock edges in power-down
    int gated_edges_down = 0;
    always @(posedge dut.clock_gated)
        if (PD || !RST_N)
            gated_edges_down++;

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
        #(SETTLE + 1.0);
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
        check(decode() == OFF && BANK === 4'b1111 && PEAK === 1'b0 && TRACK === 1'b0, {"outputs at OFF ", when});
    endtask

    // Release power-down
    task automatic release_power_down();
        int released;
        bit found;
        after_edge();
        PD = 1'b0;
        RST_N = 1'b1;
        released = edge_count;
        wait_phase(WAKE, 5, found);
        check(found && edge_count - released <= 3,
              $sformatf("PWRON %0d edges after release, 3 at most", edge_count - released));
    endtask

    // Release power-down and check the wake
    task automatic power_up();
        release_power_down();
        expect_phase(CAL, 8);
        check(last_length[WAKE] == 6, $sformatf("WAKE lasts %0d periods, 6 expected", last_length[WAKE]));
    endtask

    task automatic power_down();
        after_edge();
        PD = 1'b1;
        #(SETTLE);
        check_off("after PD");
        edges(3);
    endtask

    // Check the window that just closed and the VALID that follows it
    // The window is INTEG in integrate mode and TRACK in peak mode.
    task automatic check_window(input int expected, input bit peak, input string label);
        string   which;
        string   window;
        realtime width;
        realtime fall;
        which = "";
        if (label != "")
            which = {label, " "};
        window = peak ? "TRACK" : "INTEG";
        width = peak ? track_width : integ_width;
        fall = peak ? track_fall : integ_fall;
        check(last_length[INTEGRATE] == expected,
              $sformatf("%sINTEGRATE lasts %0d periods, %0d expected", which, last_length[INTEGRATE], expected));
        check(width > expected * PERIOD - 0.01 && width < expected * PERIOD + 0.01,
              $sformatf("%s%s width %0.3f ns, %0.3f ns expected", which, window, width, expected * PERIOD));
        check(!VALID && BANK === held_bank(expected, peak) && PEAK === peak,
              $sformatf("%sHOLD starts with VALID low, BANK %b and PEAK %b", which, BANK, PEAK));
        edges(1);
        check(VALID && valid_rise - fall > PERIOD - 2.0 && valid_rise - fall < PERIOD + 2.0,
              $sformatf("%sVALID rises %0.3f ns after the %s fall, one period expected",
                        which, valid_rise - fall, window));
        check(BANK === held_bank(expected, peak) && PEAK === peak,
              $sformatf("%sBANK %b and PEAK %b in HOLD", which, BANK, PEAK));
    endtask

    // Run a conversion from IDLE and check its windows
    // PERIODS and MODE are inverted while the window is open, which must not act.
    task automatic convert(input int expected, input bit peak);
        int origin;
        after_edge();
        origin = edge_count;
        START = 1'b1;
        expect_phase(ARM, 8);
        check(last_length[IDLE] >= 4, $sformatf("IDLE lasts %0d periods, 4 at least", last_length[IDLE]));
        check(BANK === held_bank(expected, peak) && PEAK === peak,
              $sformatf("BANK %b and PEAK %b in ARM for %0d periods in %s mode", BANK, PEAK, expected,
                        mode_name(peak)));
        expect_phase(INTEGRATE, 2);
        check(last_length[ARM] == 1, $sformatf("ARM lasts %0d periods, 1 expected", last_length[ARM]));
        check(entered[INTEGRATE] - origin - 1 == 4,
              $sformatf("window opens %0d edges after the first START sample, 4 expected",
                        entered[INTEGRATE] - origin - 1));
        check(INTEG === !peak && TRACK === peak, $sformatf("INTEG %b and TRACK %b in the window", INTEG, TRACK));
        PERIODS = ~PERIODS;
        MODE = ~MODE;
        if (expected > 1) begin
            edges(1);
            check(BANK === held_bank(expected, peak) && PEAK === peak,
                  $sformatf("BANK %b and PEAK %b in INTEGRATE", BANK, PEAK));
        end
        expect_phase(HOLD, 10);
        check_window(expected, peak, "");
        PERIODS = ~PERIODS;
        MODE = ~MODE;
    endtask

    // Walk every phase at one period setting and mode
    // PERIODS and MODE are inverted right after the edge that takes the second START,
    // and only the values loaded on that edge may act.
    task automatic phase_walk(input int periods_in, input int expected, input bit peak);
        bit found;
        int origin;
        $display("phase walk, %s mode, PERIODS = %0d", mode_name(peak), periods_in);
        START = 1'b0;
        power_down();
        PERIODS = 4'(periods_in);
        MODE = peak;
        power_up();
        expect_phase(IDLE, 14);
        check(last_length[CAL] == 12, $sformatf("CAL lasts %0d periods, 12 expected", last_length[CAL]));

        wait_phase(ARM, 8, found);
        check(!found && decode() == IDLE, "IDLE waits for START");

        convert(expected, peak);

        edges(20);
        check(decode() == HOLD && VALID && PEAK === peak, "HOLD kept with START high for 20 periods");

        START = 1'b0;
        edges(4);
        after_edge();
        origin = edge_count;
        START = 1'b1;
        expect_phase(IDLE, 6);
        check(entered[IDLE] - origin - 1 == 2,
              $sformatf("START taken in HOLD %0d edges after its first sample, 2 expected",
                        entered[IDLE] - origin - 1));
        check(!VALID && RESET && SAMPLE && BANK === 4'b1111 && PEAK === 1'b0,
              "HOLD to IDLE clears VALID and PEAK, resets, samples and connects every bank");
        PERIODS = ~PERIODS;
        MODE = ~MODE;
        expect_phase(ARM, 8);
        check(last_length[IDLE] == 1, $sformatf("IDLE after HOLD lasts %0d periods, 1 expected", last_length[IDLE]));
        check(BANK === held_bank(expected, peak) && PEAK === peak,
              $sformatf("BANK %b and PEAK %b in ARM after PERIODS and MODE changed past the take edge", BANK, PEAK));
        expect_phase(INTEGRATE, 2);
        check(entered[INTEGRATE] - origin - 1 == 4,
              $sformatf("window opens %0d edges after the first START sample in HOLD, 4 expected",
                        entered[INTEGRATE] - origin - 1));
        expect_phase(HOLD, 12);
        check_window(expected, peak, "second");
        PERIODS = ~PERIODS;
        MODE = ~MODE;
        START = 1'b0;
    endtask

    // Take START on the edges around the end of CAL
    // The first take edge is the one that ends CAL, so START is ignored, and the
    // second is one edge into IDLE, so the window opens after two periods of IDLE.
    task automatic start_at_cal_end(input int lead);
        int origin;
        bit found;
        $display("START taken %0d edges after CAL ends", lead);
        START = 1'b0;
        power_down();
        PERIODS = 4'd4;
        MODE = 1'b0;
        power_up();
        origin = entered[CAL] + 12 + lead - 3;
        while (edge_count < origin)
            after_edge();
        START = 1'b1;
        expect_phase(IDLE, 14);
        if (lead == 0) begin
            wait_phase(ARM, 10, found);
            check(!found && decode() == IDLE && READY, "START taken on the edge that ends CAL is ignored");
        end else begin
            expect_phase(ARM, 4);
            check(last_length[IDLE] == lead + 1,
                  $sformatf("IDLE lasts %0d periods, %0d expected", last_length[IDLE], lead + 1));
            expect_phase(INTEGRATE, 2);
            check(entered[INTEGRATE] - origin - 1 == 4,
                  $sformatf("INTEG rises %0d edges after the first START sample, 4 expected",
                            entered[INTEGRATE] - origin - 1));
            expect_phase(HOLD, 8);
            check_window(4, 1'b0, "");
        end
        START = 1'b0;
    endtask

    // Remember a START edge that comes early in IDLE
    task automatic early_start();
        int origin;
        $display("START early in IDLE");
        START = 1'b0;
        power_down();
        PERIODS = 4'd4;
        MODE = 1'b0;
        power_up();
        expect_phase(IDLE, 14);
        #(PERIOD / 4.0);
        origin = edge_count;
        START = 1'b1;
        expect_phase(ARM, 8);
        check(last_length[IDLE] == 4, $sformatf("IDLE lasts %0d periods, 4 expected", last_length[IDLE]));
        expect_phase(INTEGRATE, 2);
        check(entered[INTEGRATE] - origin - 1 == 4,
              $sformatf("INTEG rises %0d edges after the first START sample, 4 expected",
                        entered[INTEGRATE] - origin - 1));
        expect_phase(HOLD, 8);
        START = 1'b0;
    endtask

    // Check that START edges in WAKE, CAL, ARM and INTEGRATE do nothing
    task automatic ignored_start();
        bit found;
        int origin;
        $display("START ignored in WAKE, CAL, ARM and INTEGRATE");
        START = 1'b0;
        power_down();
        PERIODS = 4'd4;
        MODE = 1'b0;
        release_power_down();

        after_edge();
        START = 1'b1;
        after_edge();
        START = 1'b0;
        expect_phase(CAL, 8);
        edges(1);
        after_edge();
        START = 1'b1;
        after_edge();
        START = 1'b0;
        check(decode() == CAL, "START pulses fell in WAKE and CAL");
        expect_phase(IDLE, 12);
        wait_phase(ARM, 12, found);
        check(!found && decode() == IDLE, "no ARM after START pulses in WAKE and CAL");

        convert(4, 1'b0);
        START = 1'b0;
        edges(2);

        // START is taken on the second edge after its first sample, so one-period
        // pulses on every other edge take a first edge in HOLD, a second in ARM,
        // a third in INTEGRATE and a fourth on the edge that closes the window.
        // The entry edges below confirm the alignment.
        after_edge();
        origin = edge_count;
        START = 1'b1;
        for (int step = 1; step < 7; step++) begin
            after_edge();
            START = step % 2 == 0;
        end
        expect_phase(HOLD, 10);
        check(entered[IDLE] == origin + 3 && entered[ARM] == origin + 4
              && entered[INTEGRATE] == origin + 5 && entered[HOLD] == origin + 9,
              $sformatf("IDLE, ARM, INTEGRATE and HOLD entered at edges %0d %0d %0d %0d, 3 4 5 9 expected",
                        entered[IDLE] - origin, entered[ARM] - origin,
                        entered[INTEGRATE] - origin, entered[HOLD] - origin));
        edges(15);
        check(decode() == HOLD && VALID, "HOLD kept after START edges in ARM and INTEGRATE");
        START = 1'b0;
    endtask

    // Run two or three conversions with their START pins spacing periods apart
    // Each START pin rises just after an edge, and PERIODS and MODE change to the next
    // conversion's after the edge given by change, counted from the previous pin. Both are
    // inverted right after each take edge to show that only the held count and mode act.
    int plan_periods [3];
    bit plan_peak [3];

    task automatic plan(input int first_periods, input bit first_peak, input int second_periods,
                        input bit second_peak, input int third_periods = 4, input bit third_peak = 1'b0);
        plan_periods = '{first_periods, second_periods, third_periods};
        plan_peak = '{first_peak, second_peak, third_peak};
    endtask

    task automatic chain(input int count, input int spacing, input int change);
        int         periods [3];
        int         pin [3];
        int         open [3];
        int         close [3];
        int         valid [3];
        int         taken [3];
        real        width [3];
        real        valid_delay [3];
        int         arms;
        int         index;
        int         last;
        int         bank_wrong;
        string      name;
        string      listing;
        logic [3:0] bank_expected;
        logic       peak_expected;
        phase_t     now;
        phase_t     previous;

        listing = "";
        for (int k = 0; k < 3; k++) begin
            periods[k] = clamp(plan_periods[k], plan_peak[k]);
            pin[k] = k * spacing;
            open[k] = -1;
            close[k] = -1;
            valid[k] = -1;
            taken[k] = -1;
            width[k] = 0.0;
            valid_delay[k] = 0.0;
            if (k < count)
                listing = {listing, k > 0 ? ", then " : "",
                           $sformatf("%s %0d", mode_name(plan_peak[k]), plan_periods[k])};
        end
        last = pin[count - 1] + periods[count - 1] + 8;
        $display("%0d conversions, %s, START pins %0d periods apart, next PERIODS and MODE after edge %0d",
                 count, listing, spacing, change);
        START = 1'b0;
        power_down();
        PERIODS = 4'(plan_periods[0]);
        MODE = plan_peak[0];
        power_up();
        expect_phase(IDLE, 14);
        edges(4);

        arms = 0;
        bank_wrong = 0;
        previous = decode();
        START = 1'b1;
        for (int step = 1; step <= last; step++) begin
            edges(1);
            now = decode();

            // Note the phase changes
            if (now == IDLE && previous == HOLD && arms < count && taken[arms] < 0)
                taken[arms] = step;
            if (now == ARM && previous != ARM)
                arms++;
            index = arms == 0 ? 0 : arms > count ? count - 1 : arms - 1;
            if (now == INTEGRATE && previous == ARM && open[index] < 0)
                open[index] = step;
            if (now == HOLD && previous == INTEGRATE && close[index] < 0) begin
                close[index] = step;
                width[index] = plan_peak[index] ? track_width : integ_width;
            end
            if (VALID && close[index] >= 0 && valid[index] < 0) begin
                valid[index] = step;
                valid_delay[index] = valid_rise - (plan_peak[index] ? track_fall : integ_fall);
            end

            // Check BANK and PEAK against the count and mode of this conversion
            bank_expected = 4'b1111;
            peak_expected = 1'b0;
            if (converting(now) && arms > 0) begin
                bank_expected = held_bank(periods[index], plan_peak[index]);
                peak_expected = plan_peak[index];
            end
            if (BANK !== bank_expected || PEAK !== peak_expected) begin
                bank_wrong++;
                $display("  BANK %b and PEAK %b in %s at edge %0d", BANK, PEAK, now.name(), step);
            end
            previous = now;

            // Drive the next step
            for (int k = 0; k < count; k++) begin
                if (step == pin[k] + 2 && k < count - 1)
                    START = 1'b0;
                if (step == pin[k] + 3) begin
                    PERIODS = ~PERIODS;
                    MODE = ~MODE;
                end
            end
            for (int k = 1; k < count; k++) begin
                if (step == pin[k - 1] + change) begin
                    PERIODS = 4'(plan_periods[k]);
                    MODE = plan_peak[k];
                end
                if (step == pin[k])
                    START = 1'b1;
            end
        end

        for (int k = 0; k < count; k++) begin
            name = $sformatf("conversion %0d (%s, PERIODS %0d)", k + 1, mode_name(plan_peak[k]), plan_periods[k]);
            check(open[k] - pin[k] - 1 == 4,
                  $sformatf("%s: window opens %0d edges after the first START sample, 4 expected",
                            name, open[k] - pin[k] - 1));
            check(width[k] > periods[k] * PERIOD - 0.01 && width[k] < periods[k] * PERIOD + 0.01,
                  $sformatf("%s: %s width %0.3f ns, %0.3f ns expected", name, plan_peak[k] ? "TRACK" : "INTEG",
                            width[k], periods[k] * PERIOD));
            check(valid[k] == open[k] + periods[k] + 1 && valid_delay[k] > PERIOD - 2.0
                  && valid_delay[k] < PERIOD + 2.0,
                  $sformatf("%s: VALID rises %0d edges and %0.3f ns after the window closes, 1 and %0.3f expected",
                            name, valid[k] - open[k] - periods[k], valid_delay[k], PERIOD));
            if (k > 0) begin
                check(taken[k] == pin[k] + 3,
                      $sformatf("%s: START taken %0d edges after its first sample, 2 expected",
                                name, taken[k] - pin[k] - 1));
                check(taken[k] - valid[k - 1] >= 1,
                      $sformatf("%s: previous VALID high for %0d periods before START is taken, 1 at least",
                                name, taken[k] - valid[k - 1]));
            end
        end
        check(decode() == HOLD && VALID && BANK === held_bank(periods[count - 1], plan_peak[count - 1])
              && PEAK === plan_peak[count - 1], "last conversion held with VALID");
        check(bank_wrong == 0, $sformatf("BANK or PEAK wrong on %0d of %0d edges", bank_wrong, last));
        START = 1'b0;
    endtask

    // Reach a phase and force OFF from it
    // A peak conversion runs two periods. The control comes later edges into the phase,
    // so HOLD with later 0 is its first period, before VALID rises.
    task automatic power_down_in(input phase_t target, input bit stop_clock, input bit stop_level,
                                 input bit use_reset, input bit peak = 1'b0, input int later = 0);
        string how;
        string control;
        string clock_state;
        control = "PD";
        if (use_reset)
            control = "RST_N";
        clock_state = "running";
        if (stop_clock)
            clock_state = stop_level ? "stopped high" : "stopped low";
        how = $sformatf("%s in %s", control, target.name());
        if (later > 0)
            how = $sformatf("%s after %0d more edges", how, later);
        if (peak)
            how = {how, " of a peak conversion"};
        how = {how, ", clock ", clock_state};
        $display("%s", how);
        START = 1'b0;
        power_down();
        PERIODS = peak ? 4'd2 : 4'd8;
        MODE = peak;
        release_power_down();

        if (converting(target)) begin
            expect_phase(IDLE, 20);
            edges(4);
            START = 1'b1;
        end
        if (decode() != target)
            expect_phase(target, 20);
        if (later > 0)
            edges(later);
        #(PERIOD / 3.0);

        if (stop_clock) begin
            wait (CLK === stop_level);
            clock_enable = 1'b0;
        end
        check(decode() == target && PEAK === (peak && converting(target)), {"still in the phase before ", how});

        if (use_reset)
            RST_N = 1'b0;
        else
            PD = 1'b1;
        #(SETTLE);
        check_off(how);

        if (stop_clock) begin
            #(10.0 * PERIOD);
            check_off("with the clock stopped");
            clock_enable = 1'b1;
        end

        edges(5);
        check_off("with the clock running");
        START = 1'b0;
        power_up();
    endtask

    // Assert reset on unknown flip-flops and inputs
    task automatic reset_test();
        logic [13:0] outputs;
        $display("reset test");
        START = 1'bx;
        PERIODS = 4'bx;
        MODE = 1'bx;
        #1;
        RST_N = 1'b0;
        #4;
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK, PEAK, TRACK};
        reset_unknown += $countbits(outputs, 1'bx, 1'bz);
        check(!$isunknown(outputs), $sformatf("outputs known before the first edge: %b", outputs));
        edges(4);
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK, PEAK, TRACK};
        reset_unknown += $countbits(outputs, 1'bx, 1'bz);
        check(!$isunknown(outputs), $sformatf("outputs known after 4 edges in reset: %b", outputs));
        check_off("in reset");
        START = 1'b0;
        PERIODS = 4'd4;
        MODE = 1'b0;
        power_up();
        expect_phase(IDLE, 14);
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK, PEAK, TRACK};
        reset_unknown += $countbits(outputs, 1'bx, 1'bz);
        check(!$isunknown(outputs), "outputs known after reset release");
    endtask

    // PERIODS of two conversions and the clamped first count
    int pairs [4][3] = '{'{8, 4, 8}, '{4, 8, 4}, '{12, 2, 8}, '{2, 12, 4}};

    // Mode changes: first PERIODS and mode, second PERIODS and mode, clamped first count
    int mixed [6][5] = '{'{8, 0, 2, 1, 8}, '{4, 0, 0, 1, 4}, '{2, 1, 8, 0, 2}, '{0, 1, 4, 0, 1},
                         '{15, 1, 1, 1, 2}, '{1, 1, 2, 1, 1}};

    // Peak phases for PD and RST_N, and the edges into each
    phase_t peak_phase [5] = '{ARM, INTEGRATE, INTEGRATE, HOLD, HOLD};
    int     peak_later [5] = '{0, 0, 1, 0, 1};

    initial begin
        reset_test();

        phase_walk(4, 4, 1'b0);
        phase_walk(8, 8, 1'b0);
        phase_walk(2, 4, 1'b0);
        phase_walk(12, 8, 1'b0);
        phase_walk(0, 4, 1'b0);
        phase_walk(15, 8, 1'b0);

        phase_walk(0, 1, 1'b1);
        phase_walk(1, 1, 1'b1);
        phase_walk(2, 2, 1'b1);
        phase_walk(15, 2, 1'b1);

        early_start();
        start_at_cal_end(0);
        start_at_cal_end(1);
        ignored_start();

        // Second START in the last window period, at the shortest spacing with one
        // period for the ADC, and late in HOLD
        foreach (pairs[i]) begin
            plan(pairs[i][0], 1'b0, pairs[i][1], 1'b0);
            chain(2, pairs[i][2] + 4, 6);
            chain(2, pairs[i][2] + 4, pairs[i][2] + 4);
            chain(2, pairs[i][2] + 5, pairs[i][2] + 5);
            chain(2, pairs[i][2] + 9, pairs[i][2] + 6);
        end

        // The same spacings across mode changes
        // The next count may change no earlier than the edge that takes the previous START.
        foreach (mixed[i]) begin
            plan(mixed[i][0], mixed[i][1], mixed[i][2], mixed[i][3]);
            chain(2, mixed[i][4] + 4, mixed[i][4] + 4 < 6 ? mixed[i][4] + 4 : 6);
            chain(2, mixed[i][4] + 5, mixed[i][4] + 5);
            chain(2, mixed[i][4] + 9, mixed[i][4] + 6);
        end

        // Integrate, peak, integrate and the reverse, each next START taken in HOLD
        plan(8, 1'b0, 2, 1'b1, 4, 1'b0);
        chain(3, 12, 6);
        chain(3, 13, 13);
        plan(4, 1'b0, 1, 1'b1, 8, 1'b0);
        chain(3, 8, 8);
        plan(1, 1'b1, 5, 1'b0, 2, 1'b1);
        chain(3, 9, 6);

        for (int p = WAKE; p <= HOLD; p++) begin
            power_down_in(phase_t'(p), 1'b0, 1'b0, 1'b0);
            power_down_in(phase_t'(p), 1'b1, p[0], 1'b0);
        end
        power_down_in(INTEGRATE, 1'b0, 1'b0, 1'b1);
        power_down_in(HOLD, 1'b1, 1'b1, 1'b1);

        foreach (peak_phase[i]) begin
            power_down_in(peak_phase[i], 1'b0, 1'b0, 1'b0, 1'b1, peak_later[i]);
            power_down_in(peak_phase[i], 1'b1, 1'b0, 1'b0, 1'b1, peak_later[i]);
            power_down_in(peak_phase[i], 1'b0, 1'b0, 1'b1, 1'b1, peak_later[i]);
            power_down_in(peak_phase[i], 1'b1, 1'b1, 1'b1, 1'b1, peak_later[i]);
        end

        $display("whole run");
        check(illegal_codes == 0, $sformatf("%0d illegal output codes", illegal_codes));
        check(bank_changes == 0, $sformatf("%0d BANK changes in ARM, INTEGRATE or HOLD", bank_changes));
        check(bank_released == 0, $sformatf("%0d edges with a bank released in OFF, WAKE, CAL or IDLE", bank_released));
        check(valid_wrong == 0, $sformatf("%0d edges of HOLD with VALID wrong", valid_wrong));
        check(peak_moves == 0, $sformatf("%0d PEAK changes apart from BANK or off the edges into ARM and out of HOLD",
                                         peak_moves));
        check(integ_in_peak == 0, $sformatf("%0d INTEG pulses with PEAK high", integ_in_peak));
        check(track_in_integrate == 0, $sformatf("%0d TRACK pulses with PEAK low", track_in_integrate));
        check(gated_edges_down == 0, $sformatf("%0d gated clock edges in power-down", gated_edges_down));

        $display("reset_unknown_outputs = %0d", reset_unknown);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
