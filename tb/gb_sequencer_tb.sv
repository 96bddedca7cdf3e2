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
    logic       READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG;
    logic [3:0] BANK;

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
    function automatic phase_t decode();
        case ({READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG})
            8'b0001_0010: return OFF;
            8'b0011_0010: return WAKE;
            8'b0010_1010: return CAL;
            8'b1010_1010: return IDLE;
            8'b0010_0100: return ARM;
            8'b0010_0101: return INTEGRATE;
            8'b1010_0000: return HOLD;
            8'b1110_0000: return HOLD;
            default:      return ILLEGAL;
        endcase
    endfunction

    function automatic bit converting(phase_t phase);
        return phase == ARM || phase == INTEGRATE || phase == HOLD;
    endfunction

    function automatic logic [3:0] thermometer(int periods);
        for (int i = 0; i < 4; i++)
            thermometer[i] = periods >= 5 + i;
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
    logic [3:0] bank_seen;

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

    // Time the integration window
    realtime integ_rise, integ_width, valid_rise, integ_fall;
    always @(posedge INTEG) integ_rise = $realtime;
    always @(negedge INTEG) begin
        integ_fall = $realtime;
        integ_width = integ_fall - integ_rise;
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
        check(decode() == OFF && BANK === 4'b1111, {"outputs at OFF ", when});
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
    task automatic check_window(input int expected, input string label);
        string which;
        which = "";
        if (label != "")
            which = {label, " "};
        check(last_length[INTEGRATE] == expected,
              $sformatf("%sINTEGRATE lasts %0d periods, %0d expected", which, last_length[INTEGRATE], expected));
        check(integ_width > expected * PERIOD - 0.01 && integ_width < expected * PERIOD + 0.01,
              $sformatf("%sINTEG width %0.3f ns, %0.3f ns expected", which, integ_width, expected * PERIOD));
        check(!VALID && BANK === thermometer(expected),
              $sformatf("%sHOLD starts with VALID low and BANK %b", which, BANK));
        edges(1);
        check(VALID && valid_rise - integ_fall > PERIOD - 2.0 && valid_rise - integ_fall < PERIOD + 2.0,
              $sformatf("%sVALID rises %0.3f ns after the INTEG fall, one period expected",
                        which, valid_rise - integ_fall));
        check(BANK === thermometer(expected), $sformatf("%sBANK %b in HOLD", which, BANK));
    endtask

    // Run a conversion from IDLE and check its windows
    task automatic convert(input int expected);
        int origin;
        after_edge();
        origin = edge_count;
        START = 1'b1;
        expect_phase(ARM, 8);
        check(last_length[IDLE] >= 4, $sformatf("IDLE lasts %0d periods, 4 at least", last_length[IDLE]));
        check(BANK === thermometer(expected), $sformatf("BANK %b in ARM for %0d periods", BANK, expected));
        expect_phase(INTEGRATE, 2);
        check(last_length[ARM] == 1, $sformatf("ARM lasts %0d periods, 1 expected", last_length[ARM]));
        check(entered[INTEGRATE] - origin - 1 == 4,
              $sformatf("INTEG rises %0d edges after the first START sample, 4 expected",
                        entered[INTEGRATE] - origin - 1));
        PERIODS = ~PERIODS;
        edges(1);
        check(BANK === thermometer(expected), $sformatf("BANK %b in INTEGRATE", BANK));
        expect_phase(HOLD, 10);
        check_window(expected, "");
        PERIODS = ~PERIODS;
    endtask

    // Walk every phase at one period setting
    task automatic phase_walk(input int periods_in, input int expected);
        bit found;
        int origin;
        $display("phase walk, PERIODS = %0d", periods_in);
        START = 1'b0;
        power_down();
        PERIODS = 4'(periods_in);
        power_up();
        expect_phase(IDLE, 14);
        check(last_length[CAL] == 12, $sformatf("CAL lasts %0d periods, 12 expected", last_length[CAL]));

        wait_phase(ARM, 8, found);
        check(!found && decode() == IDLE, "IDLE waits for START");

        convert(expected);

        edges(20);
        check(decode() == HOLD && VALID, "HOLD kept with START high for 20 periods");

        START = 1'b0;
        edges(4);
        after_edge();
        origin = edge_count;
        START = 1'b1;
        expect_phase(IDLE, 6);
        check(entered[IDLE] - origin - 1 == 2,
              $sformatf("START taken in HOLD %0d edges after its first sample, 2 expected",
                        entered[IDLE] - origin - 1));
        check(!VALID && RESET && SAMPLE && BANK === 4'b1111,
              "HOLD to IDLE clears VALID, resets, samples and connects every bank");
        expect_phase(ARM, 8);
        check(last_length[IDLE] == 1, $sformatf("IDLE after HOLD lasts %0d periods, 1 expected", last_length[IDLE]));
        expect_phase(INTEGRATE, 2);
        check(entered[INTEGRATE] - origin - 1 == 4,
              $sformatf("INTEG rises %0d edges after the first START sample in HOLD, 4 expected",
                        entered[INTEGRATE] - origin - 1));
        expect_phase(HOLD, 12);
        check_window(expected, "second");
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
            check_window(4, "");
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

        convert(4);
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

    // Run two conversions with the second START at a given spacing
    // Both START pins rise just after an edge, spacing periods apart, and PERIODS
    // changes to the second count after the edge given by change. PERIODS is
    // scrambled right after each take edge to show that only the held count acts.
    task automatic back_to_back(input int first_in, input int second_in, input int spacing,
                                input int change);
        int    first;
        int    second;
        int    arms;
        int    bank_wrong;
        int    open [2];
        int    taken;
        int    valid_first;
        real   width [2];
        real   valid_delay;
        phase_t now;
        phase_t previous;
        first = first_in < 4 ? 4 : first_in > 8 ? 8 : first_in;
        second = second_in < 4 ? 4 : second_in > 8 ? 8 : second_in;
        $display("two conversions, PERIODS %0d then %0d, second START %0d periods after the first, PERIODS changed after edge %0d",
                 first_in, second_in, spacing, change);
        START = 1'b0;
        power_down();
        PERIODS = 4'(first_in);
        power_up();
        expect_phase(IDLE, 14);
        edges(4);

        arms = 0;
        bank_wrong = 0;
        open = '{-1, -1};
        width = '{0.0, 0.0};
        taken = -1;
        valid_first = -1;
        valid_delay = 0.0;
        previous = decode();
        START = 1'b1;
        for (int step = 1; step <= spacing + second + 8; step++) begin
            edges(1);
            now = decode();

            // Note the phase changes
            if (now == ARM && previous != ARM)
                arms++;
            if (now == INTEGRATE && previous == ARM && arms <= 2)
                open[arms - 1] = step;
            if (now == HOLD && previous == INTEGRATE && arms <= 2)
                width[arms - 1] = integ_width;
            if (VALID && valid_first < 0) begin
                valid_first = step;
                valid_delay = valid_rise - integ_fall;
            end
            if (now == IDLE && previous == HOLD && taken < 0)
                taken = step;

            // Check BANK against the count of this conversion
            if (BANK !== (converting(now) ? thermometer(arms <= 1 ? first : second) : 4'b1111)) begin
                bank_wrong++;
                $display("  BANK %b in %s at edge %0d", BANK, now.name(), step);
            end
            previous = now;

            // Drive the next step
            if (step == 2)
                START = 1'b0;
            if (step == 3)
                PERIODS = ~PERIODS;
            if (step == change)
                PERIODS = 4'(second_in);
            if (step == spacing)
                START = 1'b1;
            if (step == spacing + 3)
                PERIODS = ~PERIODS;
        end

        check(open[0] - 1 == 4, $sformatf("first INTEG rises %0d edges after the first START sample, 4 expected",
                                          open[0] - 1));
        check(width[0] > first * PERIOD - 0.01 && width[0] < first * PERIOD + 0.01,
              $sformatf("first INTEG width %0.3f ns, %0.3f ns expected", width[0], first * PERIOD));
        check(valid_first == open[0] + first + 1 && valid_delay > PERIOD - 2.0 && valid_delay < PERIOD + 2.0,
              $sformatf("first VALID rises %0d edges and %0.3f ns after the window closes, 1 and %0.3f expected",
                        valid_first - open[0] - first, valid_delay, PERIOD));
        check(taken == spacing + 3,
              $sformatf("second START taken %0d edges after its first sample, 2 expected", taken - spacing - 1));
        check(taken - valid_first >= 1,
              $sformatf("first VALID high for %0d periods before the second START is taken, 1 at least",
                        taken - valid_first));
        check(open[1] - spacing - 1 == 4,
              $sformatf("second INTEG rises %0d edges after the first START sample, 4 expected",
                        open[1] - spacing - 1));
        check(width[1] > second * PERIOD - 0.01 && width[1] < second * PERIOD + 0.01,
              $sformatf("second INTEG width %0.3f ns, %0.3f ns expected", width[1], second * PERIOD));
        check(decode() == HOLD && VALID && BANK === thermometer(second), "second conversion held with VALID");
        check(bank_wrong == 0, $sformatf("BANK wrong on %0d of %0d edges", bank_wrong, spacing + second + 8));
        START = 1'b0;
    endtask

    // Reach a phase and force OFF from it
    task automatic power_down_in(input phase_t target, input bit stop_clock, input bit stop_level,
                                 input bit use_reset);
        string how;
        string control;
        string clock_state;
        control = "PD";
        if (use_reset)
            control = "RST_N";
        clock_state = "running";
        if (stop_clock)
            clock_state = stop_level ? "stopped high" : "stopped low";
        how = $sformatf("%s in %s, clock %s", control, target.name(), clock_state);
        $display("%s", how);
        START = 1'b0;
        power_down();
        PERIODS = 4'd8;
        release_power_down();

        if (converting(target)) begin
            expect_phase(IDLE, 20);
            edges(4);
            START = 1'b1;
        end
        if (decode() != target)
            expect_phase(target, 20);
        #(PERIOD / 3.0);

        if (stop_clock) begin
            wait (CLK === stop_level);
            clock_enable = 1'b0;
        end
        check(decode() == target, {"still in the phase before ", how});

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
        logic [11:0] outputs;
        $display("reset test");
        START = 1'bx;
        PERIODS = 4'bx;
        #1;
        RST_N = 1'b0;
        #4;
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK};
        reset_unknown += $countbits(outputs, 1'bx, 1'bz);
        check(!$isunknown(outputs), $sformatf("outputs known before the first edge: %b", outputs));
        edges(4);
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK};
        reset_unknown += $countbits(outputs, 1'bx, 1'bz);
        check(!$isunknown(outputs), $sformatf("outputs known after 4 edges in reset: %b", outputs));
        check_off("in reset");
        START = 1'b0;
        PERIODS = 4'd4;
        power_up();
        expect_phase(IDLE, 14);
        outputs = {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, BANK};
        reset_unknown += $countbits(outputs, 1'bx, 1'bz);
        check(!$isunknown(outputs), "outputs known after reset release");
    endtask

    // PERIODS of two conversions and the clamped first count
    int pairs [4][3] = '{'{8, 4, 8}, '{4, 8, 4}, '{12, 2, 8}, '{2, 12, 4}};

    initial begin
        reset_test();

        phase_walk(4, 4);
        phase_walk(8, 8);
        phase_walk(2, 4);
        phase_walk(12, 8);
        phase_walk(0, 4);
        phase_walk(15, 8);

        early_start();
        start_at_cal_end(0);
        start_at_cal_end(1);
        ignored_start();

        // Second START in the last window period, at the shortest spacing with one
        // period for the ADC, and late in HOLD
        foreach (pairs[i]) begin
            back_to_back(pairs[i][0], pairs[i][1], pairs[i][2] + 4, 6);
            back_to_back(pairs[i][0], pairs[i][1], pairs[i][2] + 4, pairs[i][2] + 4);
            back_to_back(pairs[i][0], pairs[i][1], pairs[i][2] + 5, pairs[i][2] + 5);
            back_to_back(pairs[i][0], pairs[i][1], pairs[i][2] + 9, pairs[i][2] + 6);
        end

        for (int p = WAKE; p <= HOLD; p++) begin
            power_down_in(phase_t'(p), 1'b0, 1'b0, 1'b0);
            power_down_in(phase_t'(p), 1'b1, p[0], 1'b0);
        end
        power_down_in(INTEGRATE, 1'b0, 1'b0, 1'b1);
        power_down_in(HOLD, 1'b1, 1'b1, 1'b1);

        $display("whole run");
        check(illegal_codes == 0, $sformatf("%0d illegal output codes", illegal_codes));
        check(bank_changes == 0, $sformatf("%0d BANK changes in ARM, INTEGRATE or HOLD", bank_changes));
        check(bank_released == 0, $sformatf("%0d edges with a bank released in OFF, WAKE, CAL or IDLE", bank_released));
        check(valid_wrong == 0, $sformatf("%0d edges of HOLD with VALID wrong", valid_wrong));
        check(gated_edges_down == 0, $sformatf("%0d gated clock edges in power-down", gated_edges_down));

        $display("reset_unknown_outputs = %0d", reset_unknown);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
