// whetcap control logic
//
// Not built yet (pending 'retrim'): the trim is found once, at enable. The
// capacitive trim cancels an input voltage that scales with absolute
// temperature, so a part enabled cold and run hot drifts by about 0.6 times its
// trim. The rule for the next cut: after READY, retrim one step at a time from
// comparisons made between regulation strobes with FB isolated (CAL for one
// clock), never moving the code by more than one step per decision.

module ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       PG,
    input  logic       DEC,
    input  logic       MODE13,
    output logic       CAL,
    output logic [5:0] T,
    output logic [3:0] S,
    output logic       PRE,
    output logic       READY
);

    // Sequence lengths in clocks
    localparam int WAIT_CLOCKS   = 24;
    localparam int SETTLE_CLOCKS = 10;
    localparam int SAR_BITS      = 6;

    // The count starts at 32 - WAIT_CLOCKS so that precharge begins exactly when
    // the count reaches 32, and release comes at 48. PRE is then the top count bit
    // and CAL a single gate, and neither can glitch while the count steps. The ten
    // settling clocks let the limiter refill its reservoir after the precharge while
    // the start-up shunt is still active, since the refill ends in VOUT.
    localparam int PRECHARGE_COUNT = 32;
    localparam int SAR_COUNT       = PRECHARGE_COUNT + SETTLE_CLOCKS;
    localparam int RELEASE_COUNT   = SAR_COUNT + SAR_BITS;
    localparam logic [5:0] COUNT_START = 6'(PRECHARGE_COUNT - WAIT_CLOCKS);
    localparam logic [5:0] TRIM_START  = 6'b100000;

    logic       reset_n;
    logic       clock_n;
    logic       sequence_clock;
    logic       fire_clock;
    logic [5:0] count;
    logic [3:0] phase;
    logic       sar_step;
    logic [5:0] below_clear;
    logic [5:0] above;

    // MODE13 is read but has no effect until 1/3 mode is built
    logic mode13_unused;
    assign mode13_unused = MODE13;

    // Reset while disabled or VCTL is not good. The release is not synchronised,
    // because only count[0] can change on the first gated edge, so a release
    // close to that edge costs at most one clock of wait.
    assign reset_n = EN & PG;

    // Gate both register groups on the falling clock edge
    assign clock_n = ~CLK;

    // Stop the sequencer, counter and SAR once READY is set
    sg13g2_lgcp_1 sequence_gate (
        .GCLK (sequence_clock),
        .CLK  (clock_n),
        .GATE (~READY)
    );

    // Latch the fire decision while CLK is high, when DEC resolves. Its gated
    // clock rises at the falling edge and clocks the phase register only on a fire.
    sg13g2_lgcp_1 fire_gate (
        .GCLK (fire_clock),
        .CLK  (clock_n),
        .GATE (DEC & READY)
    );

    // Count clocks from reset release
    always_ff @(posedge sequence_clock or negedge reset_n) begin
        if (!reset_n) count <= COUNT_START;
        else          count <= count + 6'd1;
    end

    // Decode the sequence from the count
    assign PRE      = count >= PRECHARGE_COUNT;
    assign CAL      = PRE && count < RELEASE_COUNT;
    assign sar_step = count >= SAR_COUNT && count < RELEASE_COUNT;

    // Set READY one clock after release. The gate then stops the count.
    always_ff @(posedge sequence_clock or negedge reset_n) begin
        if (!reset_n) READY <= 1'b0;
        else          READY <= count >= RELEASE_COUNT;
    end

    // Find the trial bit, the lowest set bit of T while the SAR runs
    always_comb begin
        below_clear[0] = 1'b1;
        for (int i = 1; i < 6; i++) below_clear[i] = below_clear[i-1] & ~T[i-1];
    end

    assign above = {1'b0, T[5:1]};

    // Clear the trial bit on DEC and set the next one
    always_ff @(posedge sequence_clock or negedge reset_n) begin
        if (!reset_n) begin
            T <= TRIM_START;
        end else if (sar_step) begin
            for (int i = 0; i < 6; i++) begin
                if (below_clear[i]) T[i] <= T[i] ? ~DEC : above[i];
            end
        end
    end

    // Step the phase pattern on a fire. A round-robin pass toggles the units in
    // the order 0 1 2 3 1 0 3 2, so the pattern runs through the eight states
    // 0000 0001 0011 0111 1111 1101 1100 0100 and itself holds the pointer.
    // Patterns off this cycle return to it within three fires.
    always_ff @(posedge fire_clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= 4'b0000;
        end else begin
            phase[0] <= phase[2] ? phase[1] : ~phase[3];
            phase[1] <= phase[0] & ~phase[3];
            phase[2] <= phase[1] | phase[3];
            phase[3] <= phase[0] & phase[2];
        end
    end

    // Map the pattern to unit phases: all in phase 1 while precharging, and
    // units 1 and 3 in phase 2 from release on. Each output has one input that
    // moves at a time, except at reset, when S0 or S2 can pulse for a gate delay
    // as PRE falls.
    assign S[0] = PRE & ~phase[0];
    assign S[1] = CAL | phase[1];
    assign S[2] = PRE & ~phase[2];
    assign S[3] = CAL | phase[3];

endmodule
