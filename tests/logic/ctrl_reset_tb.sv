// ctrl reset test on the gate-level netlist

`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam real PERIOD     = 12.5;
    localparam int  COPIES     = 3;
    localparam int  RUN_CLOCKS = 80;

    // Copy 0 has its clock stopped through reset, copy 1 resets on PG with the
    // clock running, copy 2 runs unreset for a while before EN and PG fall.
    logic             clock = 1'b0;
    logic [COPIES-1:0] clock_on = 3'b110;
    logic [COPIES-1:0] EN  = 3'b110;
    logic [COPIES-1:0] PG  = 3'b101;
    logic             DEC = 1'bx;
    logic             MODE13 = 1'bx;
    logic [12:0]      outputs [COPIES];
    int               seed = 11;
    int               checks = 0;
    int               unknowns = 0;

    always #(PERIOD / 2) clock = ~clock;

    // Three copies of the netlist, all flip-flops unknown at time zero
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        logic       cal, pre, ready;
        logic [5:0] trim;
        logic [3:0] phase;

        ctrl_gates dut (
            .CLK (clock & clock_on[copy]), .EN (EN[copy]), .PG (PG[copy]),
            .DEC (DEC), .MODE13 (MODE13),
            .CAL (cal), .T (trim), .S (phase), .PRE (pre), .READY (ready)
        );

        assign outputs[copy] = {cal, trim, phase, pre, ready};
    end

    task automatic check(string when);
        for (int copy = 0; copy < COPIES; copy++) begin
            for (int i = 0; i < 13; i++) begin
                checks++;
                if (outputs[copy][i] === 1'bx || outputs[copy][i] === 1'bz) begin
                    unknowns++;
                    if (unknowns <= 20)
                        $display("ctrl_reset_tb: copy %0d output bit %0d unknown %s at %0.2f ns",
                                 copy, i, when, $realtime);
                end
            end
        end
    endtask

    // Drive DEC unknown for 2.5 ns after each strobe once running
    bit comparator_on = 1'b0;
    always @(posedge clock) begin
        if (comparator_on) begin
            DEC <= 1'bx;
            #2.5 DEC <= {$random(seed)} % 2;
        end
    end

    initial begin
        // Let copy 2 run from unknown states
        $display("ctrl_reset_tb: running copy 2 out of reset from unknown states");
        repeat (3) @(negedge clock);

        // Apply reset to every copy
        $display("ctrl_reset_tb: applying reset");
        #3.1;
        EN[2] = 1'b0;
        PG[2] = 1'b0;
        #1.0;
        check("in reset");
        repeat (4) begin
            @(negedge clock);
            #3.0 check("in reset");
        end

        // Release and run through calibration into regulation
        $display("ctrl_reset_tb: releasing reset and running %0d clocks", RUN_CLOCKS);
        MODE13 = 1'b0;
        comparator_on = 1'b1;
        @(negedge clock);
        #4.0;
        EN = '1;
        PG = '1;
        clock_on = '1;
        repeat (RUN_CLOCKS) begin
            @(negedge clock);
            #1.0 check("after release");
            #4.0 check("after release");
        end

        for (int copy = 0; copy < COPIES; copy++)
            $display("ctrl_reset_tb: copy %0d ends with READY %b, T %b, S %b",
                     copy, outputs[copy][0], outputs[copy][11:6], outputs[copy][5:2]);
        $display("unknown_outputs = %0d", unknowns);
        $display("outputs_checked = %0d", checks);
        $finish;
    end

endmodule
