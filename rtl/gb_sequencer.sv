// gopburst sequencer

module gb_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic [3:0] PERIODS,
    output logic       READY,
    output logic       VALID,
    output logic       PWRON,
    output logic       PRESET,
    output logic       SAMPLE,
    output logic       CONN,
    output logic       RESET,
    output logic       INTEG,
    output logic [3:0] BANK
);

    // Phase codes, the output flip-flops themselves
    // bit order: READY VALID PWRON PRESET SAMPLE CONN RESET INTEG
    // HOLD takes two codes, because VALID waits one period for VOUT to settle.
    localparam logic [7:0] PHASE_OFF       = 8'b0001_0010;
    localparam logic [7:0] PHASE_WAKE      = 8'b0011_0010;
    localparam logic [7:0] PHASE_CAL       = 8'b0010_1010;
    localparam logic [7:0] PHASE_IDLE      = 8'b1010_1010;
    localparam logic [7:0] PHASE_ARM       = 8'b0010_0100;
    localparam logic [7:0] PHASE_INTEGRATE = 8'b0010_0101;
    localparam logic [7:0] PHASE_SETTLE    = 8'b1010_0000;
    localparam logic [7:0] PHASE_HOLD      = 8'b1110_0000;

    // Last count of each timed phase
    localparam logic [3:0] WAKE_LAST = 4'd5;
    localparam logic [3:0] CAL_LAST  = 4'd11;

    logic       powered;
    logic       clock_gated;
    logic       release_meta;
    logic       running;
    logic [2:0] start_sync;
    logic       start_edge;
    logic [7:0] phase;
    logic [3:0] count;
    logic       armed;
    logic [3:0] periods_next;
    logic [3:0] periods_held;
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
    always_comb
        for (int i = 0; i < 4; i++)
            periods_next[i] = PERIODS >= 4'(5 + i);

    // Derive the window length from the held count
    always_comb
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
    // BANK is a register of its own and changes only on the edges into ARM and
    // out of HOLD, so no output glitches when the held count changes.
    always_ff @(posedge clock_gated or negedge running)
        if (!running) begin
            phase        <= PHASE_OFF;
            count        <= 4'd0;
            armed        <= 1'b0;
            periods_held <= 4'b0000;
            BANK         <= 4'b1111;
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
                        BANK  <= periods_held;
                    end else if (start_edge) begin
                        armed        <= 1'b1;
                        periods_held <= periods_next;
                    end

                PHASE_ARM: begin
                    phase <= PHASE_INTEGRATE;
                    count <= window_last;
                end

                PHASE_INTEGRATE:
                    if (count == 4'd0)
                        phase <= PHASE_SETTLE;
                    else
                        count <= count - 4'd1;

                PHASE_SETTLE, PHASE_HOLD:
                    if (start_edge) begin
                        phase        <= PHASE_IDLE;
                        armed        <= 1'b1;
                        periods_held <= periods_next;
                        BANK         <= 4'b1111;
                    end else
                        phase <= PHASE_HOLD;

                default:
                    phase <= PHASE_OFF;
            endcase
        end

    assign {READY, VALID, PWRON, PRESET, SAMPLE, CONN, RESET, INTEG} = phase;

endmodule
