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
        check(decode() == OFF && BANK === 4'b0000, {"outputs at OFF ", when});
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

    // Run a conversion from IDLE and check its windows
    task automatic convert(input int expected);
        bit found;
        START = 1'b1;
        expect_phase(ARM, 8);
        check(last_length[IDLE] >= 4, $sformatf("IDLE lasts %0d periods, 4 at least", last_length[IDLE]));
        check(BANK === thermometer(expected), $sformatf("BANK %b for %0d periods", BANK, expected));
        expect_phase(INTEGRATE, 2);
        check(last_length[ARM] == 1, $sformatf("ARM lasts %0d periods, 1 expected", last_length[ARM]));
        PERIODS = ~PERIODS;
        expect_phase(HOLD, 10);
        check(last_length[INTEGRATE] == expected,
              $sformatf("INTEGRATE lasts %0d periods, %0d expected", last_length[INTEGRATE], expected));
        check(integ_width > expected * PERIOD - 0.01 && integ_width < expected * PERIOD + 0.01,
              $sformatf("INTEG width %0.3f ns, %0.3f ns expected", integ_width, expected * PERIOD));
        check(valid_rise == integ_fall, "VALID rises with the INTEG fall");
        PERIODS = ~PERIODS;
    endtask

    // Walk every phase at one period setting
    task automatic phase_walk(input int periods_in, input int expected);
        bit found;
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
        START = 1'b1;
        expect_phase(IDLE, 6);
        check(!VALID && RESET && SAMPLE, "HOLD to IDLE clears VALID, resets and samples");
        expect_phase(ARM, 8);
        check(last_length[IDLE] == 4, $sformatf("IDLE after HOLD lasts %0d periods, 4 expected", last_length[IDLE]));
        expect_phase(HOLD, 12);
        check(last_length[INTEGRATE] == expected,
              $sformatf("second INTEGRATE lasts %0d periods, %0d expected", last_length[INTEGRATE], expected));
        START = 1'b0;
    endtask

    // Remember a START edge that comes early in IDLE
    task automatic early_start();
        $display("START early in IDLE");
        START = 1'b0;
        power_down();
        PERIODS = 4'd4;
        power_up();
        expect_phase(IDLE, 14);
        #(PERIOD / 4.0);
        START = 1'b1;
        expect_phase(ARM, 8);
        check(last_length[IDLE] == 4, $sformatf("IDLE lasts %0d periods, 4 expected", last_length[IDLE]));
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

        // START acts on the third edge after it rises (two synchroniser stages and
        // the edge detector), so this pattern lands a second edge in ARM and a
        // third in INTEGRATE. The entry edges below confirm the alignment.
        after_edge();
        origin = edge_count;
        START = 1'b1;
        repeat (4) after_edge();
        START = 1'b0;
        after_edge();
        START = 1'b1;
        repeat (2) after_edge();
        START = 1'b0;
        after_edge();
        START = 1'b1;
        expect_phase(HOLD, 10);
        check(entered[ARM] == origin + 7 && entered[INTEGRATE] == origin + 8,
              $sformatf("ARM entered at edge %0d, INTEGRATE at %0d, %0d and %0d expected",
                        entered[ARM] - origin, entered[INTEGRATE] - origin, 7, 8));
        edges(15);
        check(decode() == HOLD && VALID, "HOLD kept after START edges in ARM and INTEGRATE");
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

    initial begin
        reset_test();

        phase_walk(4, 4);
        phase_walk(8, 8);
        phase_walk(2, 4);
        phase_walk(12, 8);

        early_start();
        ignored_start();

        for (int p = WAKE; p <= HOLD; p++) begin
            power_down_in(phase_t'(p), 1'b0, 1'b0, 1'b0);
            power_down_in(phase_t'(p), 1'b1, p[0], 1'b0);
        end
        power_down_in(INTEGRATE, 1'b0, 1'b0, 1'b1);
        power_down_in(HOLD, 1'b1, 1'b1, 1'b1);

        $display("whole run");
        check(illegal_codes == 0, $sformatf("%0d illegal output codes", illegal_codes));
        check(bank_changes == 0, $sformatf("%0d BANK changes in ARM, INTEGRATE or HOLD", bank_changes));
        check(gated_edges_down == 0, $sformatf("%0d gated clock edges in power-down", gated_edges_down));

        $display("reset_unknown_outputs = %0d", reset_unknown);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
