// gopburst sequencer

module gb_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic [3:0] PERIODS,
    input  logic       MODE,
    output logic       READY,
    output logic       VALID,
    output logic       PWRON,
    output logic       PRESET,
    output logic       SAMPLE,
    output logic       CONN,
    output logic       RESET,
    output logic       INTEG,
    output logic [3:0] BANK,
    output logic       PEAK,
    output logic       TRACK
);

    // Phase codes, the output flip-flops themselves
    // bit order: READY VALID PWRON PRESET SAMPLE CONN RESET INTEG TRACK
    // HOLD takes two codes, because VALID waits one period for VOUT to settle.
    // The window has a code for each mode, so TRACK is a phase bit like INTEG.
    localparam logic [8:0] PHASE_OFF       = 9'b0001_0010_0;
    localparam logic [8:0] PHASE_WAKE      = 9'b0011_0010_0;
    localparam logic [8:0] PHASE_CAL       = 9'b0010_1010_0;
    localparam logic [8:0] PHASE_IDLE      = 9'b1010_1010_0;
    localparam logic [8:0] PHASE_ARM       = 9'b0010_0100_0;
    localparam logic [8:0] PHASE_INTEGRATE = 9'b0010_0101_0;
    localparam logic [8:0] PHASE_TRACK     = 9'b0010_0100_1;
    localparam logic [8:0] PHASE_SETTLE    = 9'b1010_0000_0;
    localparam logic [8:0] PHASE_HOLD      = 9'b1110_0000_0;

    // Last count of each timed phase
    localparam logic [3:0] WAKE_LAST = 4'd5;
    localparam logic [3:0] CAL_LAST  = 4'd11;

    logic       powered;
    logic       clock_gated;
    logic       release_meta;
    logic       running;
    logic [2:0] start_sync;
    logic       start_edge;
    logic [8:0] phase;
    logic [3:0] count;
    logic       armed;
    logic [3:0] periods_next;
    logic [3:0] periods_held;
    logic       mode_held;
    logic [3:0] window_last;

    // Gate the clock in power-down
    // The gate follows PD and RST_N without a clock, so the release synchroniser
    // gets edges as soon as both release, and a stopped or running CLK costs nothing in OFF.
    // A release while CLK is high makes a clipped edge at the first stage only,
    // which the second stage absorbs.
    assign powered     = RST_N & ~PD;
    assign clock_gated = CLK & powered;

    // Synchronise the release
    always_ff @(posedge clock_gated or negedge powered)
        if (!powered)
            {running, release_meta} <= 2'b00;
        else
            {running, release_meta} <= {release_meta, powered};

    // Synchronise START and find its rising edge
    always_ff @(posedge clock_gated or negedge running)
        if (!running)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], START};

    assign start_edge = start_sync[1] & ~start_sync[2];

    // Clamp the period count into bank enables
    // A count above 8 sets every bank and one below 5 sets none, so the compare is the clamp.
    // In peak mode only bit 0 is kept, set for two periods and clear for one.
    always_comb
        if (MODE)
            periods_next = {3'b000, PERIODS >= 4'd2};
        else
            for (int i = 0; i < 4; i++)
                periods_next[i] = PERIODS >= 4'(5 + i);

    // Derive the window length from the held count
    always_comb
        if (mode_held)
            window_last = periods_held & 4'b0001;
        else
            case (periods_held)
                4'b0001: window_last = 4'd4;
                4'b0011: window_last = 4'd5;
                4'b0111: window_last = 4'd6;
                4'b1111: window_last = 4'd7;
                default: window_last = 4'd3;
            endcase

    // Step through the phases
    // A START taken in IDLE or HOLD always leaves one period of IDLE, then ARM,
    // so the window opens on the same edge after the first sample from both.
    // BANK and PEAK are registers of their own and change only on the edges into
    // ARM and out of HOLD, so no output glitches when the held count or mode changes.
    // Peak mode holds its result on bank 0 alone. BANK turns banks 4 to 7 off, and
    // PEAK turns banks 1 to 3 off in the analog top.
    always_ff @(posedge clock_gated or negedge running)
        if (!running) begin
            phase        <= PHASE_OFF;
            count        <= 4'd0;
            armed        <= 1'b0;
            periods_held <= 4'b0000;
            mode_held    <= 1'b0;
            BANK         <= 4'b1111;
            PEAK         <= 1'b0;
        end else begin
            case (phase)
                PHASE_OFF: begin
                    phase <= PHASE_WAKE;
                    count <= WAKE_LAST;
                end

                PHASE_WAKE:
                    if (count == 4'd0) begin
                        phase <= PHASE_CAL;
                        count <= CAL_LAST;
                    end else
                        count <= count - 4'd1;

                PHASE_CAL:
                    if (count == 4'd0)
                        phase <= PHASE_IDLE;
                    else
                        count <= count - 4'd1;

                PHASE_IDLE:
                    if (armed) begin
                        phase <= PHASE_ARM;
                        armed <= 1'b0;
                        BANK  <= mode_held ? 4'b0000 : periods_held;
                        PEAK  <= mode_held;
                    end else if (start_edge) begin
                        armed        <= 1'b1;
                        periods_held <= periods_next;
                        mode_held    <= MODE;
                    end

                PHASE_ARM: begin
                    phase <= mode_held ? PHASE_TRACK : PHASE_INTEGRATE;
                    count <= window_last;
                end

                PHASE_INTEGRATE, PHASE_TRACK:
                    if (count == 4'd0)
                        phase <= PHASE_SETTLE;
                    else
                        count <= count - 4'd1;

                PHASE_SETTLE, PHASE_HOLD:
                    if (start_edge) begin
                        phase        <= PHASE_IDLE;
                        armed        <= 1'b1;
                        periods_held <= periods_next;
                        mode_held    <= MODE;
                        BANK         <= 4'b1111;
                        PEAK         <= 1'b0;
                    end else
                        phase <= PHASE_HOLD;

                default:
                    phase <= PHASE_OFF;
            endcase
        end

    assign {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG, TRACK} = phase;

endmodule
