// ctrl testbench against a reference model

`timescale 1ns/1ps

module ctrl_tb;

    localparam real PERIOD        = 12.5;
    localparam int  WAIT_CLOCKS   = 24;
    localparam int  SETTLE_CLOCKS = 10;
    localparam int  SAR_BITS      = 6;
    localparam int  SAR_LAST      = WAIT_CLOCKS + SETTLE_CLOCKS + SAR_BITS;
    localparam int  READY_CLOCKS  = SAR_LAST + 1;
    localparam int  REPORT_LIMIT  = 20;

    logic CLK    = 1'b0;
    logic EN     = 1'b1;
    logic PG     = 1'b1;
    logic DEC    = 1'b0;
    logic MODE13 = 1'b0;
    wire  reset_n = EN & PG;

    // Both designs share the stimulus
    logic       rtl_cal, rtl_pre, rtl_ready;
    logic [5:0] rtl_t;
    logic [3:0] rtl_s;
    logic       gate_cal, gate_pre, gate_ready;
    logic [5:0] gate_t;
    logic [3:0] gate_s;

    ctrl rtl (
        .CLK (CLK), .EN (EN), .PG (PG), .DEC (DEC), .MODE13 (MODE13),
        .CAL (rtl_cal), .T (rtl_t), .S (rtl_s), .PRE (rtl_pre), .READY (rtl_ready)
    );

    ctrl_gates gates (
        .CLK (CLK), .EN (EN), .PG (PG), .DEC (DEC), .MODE13 (MODE13),
        .CAL (gate_cal), .T (gate_t), .S (gate_s), .PRE (gate_pre), .READY (gate_ready)
    );

    // Reference model state
    int         model_clocks;
    logic       model_cal, model_pre, model_ready;
    logic [5:0] model_t;
    logic [3:0] model_s;
    logic [1:0] model_pointer;
    logic       model_round;
    logic [1:0] model_unit;
    int         model_trial;

    // Stimulus state
    int         seed = 7;
    int         fire_percent = 50;
    logic [5:0] target_code = 6'd0;
    logic       use_target = 1'b0;
    int         failures = 0;
    int         checks = 0;
    int         fires = 0;
    int         rounds_seen = 0;
    bit         codes_seen [64];

    // Clock at 80 MHz
    always #(PERIOD / 2) CLK = ~CLK;

    task automatic model_reset();
        model_clocks  = 0;
        model_cal     = 1'b0;
        model_pre     = 1'b0;
        model_ready   = 1'b0;
        model_t       = 6'b100000;
        model_s       = 4'b0000;
        model_pointer = 2'd0;
        model_round   = 1'b0;
    endtask

    // Step the model on the falling edge, reset it asynchronously
    always @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            model_reset();
        end else if (!model_ready) begin
            model_clocks++;
            if (model_clocks == WAIT_CLOCKS) begin
                model_pre = 1'b1;
                model_cal = 1'b1;
                model_s   = 4'b1111;
            end else if (model_clocks > WAIT_CLOCKS + SETTLE_CLOCKS && model_clocks <= SAR_LAST) begin
                model_trial = SAR_LAST - model_clocks;
                if (DEC) model_t[model_trial] = 1'b0;
                if (model_trial > 0) begin
                    model_t[model_trial - 1] = 1'b1;
                end else begin
                    model_cal = 1'b0;
                    model_s[1] = ~model_s[1];
                    model_s[3] = ~model_s[3];
                    codes_seen[model_t] = 1'b1;
                end
            end else if (model_clocks == READY_CLOCKS) begin
                model_ready = 1'b1;
            end
        end else if (DEC) begin
            model_unit = {model_pointer[1], model_pointer[0] ^ model_round};
            model_s[model_unit] = ~model_s[model_unit];
            model_pointer = model_pointer + 2'd1;
            if (model_pointer == 2'd0) begin
                model_round = ~model_round;
                rounds_seen++;
            end
            fires++;
        end
    end

    // Return the SAR bit that the next falling edge decides, or -1
    function automatic int next_trial();
        int next_clock = model_clocks + 1;
        if (!model_ready && next_clock > WAIT_CLOCKS + SETTLE_CLOCKS && next_clock <= SAR_LAST)
            return SAR_LAST - next_clock;
        return -1;
    endfunction

    function automatic int random_below(int limit);
        return {$random(seed)} % limit;
    endfunction

    // Drive DEC unknown for 2.5 ns after each strobe, then hold it
    always @(posedge CLK) begin
        DEC <= 1'bx;
        #2.5;
        if (use_target && next_trial() >= 0) DEC <= ~target_code[next_trial()];
        else                                 DEC <= random_below(100) < fire_percent;
        MODE13 <= random_below(2);
    end

    function automatic string bits(logic [5:0] value, int width);
        string text = "";
        for (int i = width - 1; i >= 0; i--) text = {text, $sformatf("%b", value[i])};
        return text;
    endfunction

    task automatic check_one(string netlist, string signal, int width,
                             logic [5:0] got, logic [5:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("ctrl_tb: mismatch at %0.2f ns, %s %s is %s, model has %s",
                         $realtime, netlist, signal, bits(got, width), bits(expected, width));
        end
    endtask

    task automatic compare();
        check_one("rtl", "CAL", 1, rtl_cal, model_cal);
        check_one("rtl", "PRE", 1, rtl_pre, model_pre);
        check_one("rtl", "READY", 1, rtl_ready, model_ready);
        check_one("rtl", "T", 6, rtl_t, model_t);
        check_one("rtl", "S", 4, rtl_s, model_s);
        check_one("gates", "CAL", 1, gate_cal, model_cal);
        check_one("gates", "PRE", 1, gate_pre, model_pre);
        check_one("gates", "READY", 1, gate_ready, model_ready);
        check_one("gates", "T", 6, gate_t, model_t);
        check_one("gates", "S", 4, gate_s, model_s);
    endtask

    // Compare just after each falling edge and just before each rising edge
    bit comparing = 1'b0;
    always @(negedge CLK) begin
        #1.0;
        if (comparing) compare();
        #(PERIOD / 2 - 1.2);
        if (comparing) compare();
    end

    // Compare right after a reset is asserted
    always @(negedge reset_n) begin
        #0.3;
        if (comparing) compare();
    end

    // Drop EN or PG at a random point of the cycle
    task automatic assert_reset(int clocks);
        @(negedge CLK);
        #(0.5 + random_below(1100) / 100.0);
        if (random_below(2)) EN = 1'b0;
        else                 PG = 1'b0;
        repeat (clocks) @(negedge CLK);
    endtask

    // Release away from the falling edge, which the model counts from
    task automatic release_reset();
        @(negedge CLK);
        #(0.5 + random_below(1100) / 100.0);
        EN = 1'b1;
        PG = 1'b1;
    endtask

    // Run one start-up with a chosen code, then regulate for a while
    task automatic start_up(logic [5:0] code, int regulate_clocks, int percent);
        assert_reset(1 + random_below(3));
        target_code  = code;
        use_target   = 1'b1;
        fire_percent = percent;
        release_reset();
        repeat (READY_CLOCKS + regulate_clocks) @(negedge CLK);
    endtask

    initial begin
        model_reset();

        // Power up disabled
        #1.0;
        EN = 1'b0;
        PG = 1'b0;
        #(PERIOD * 2);
        comparing = 1'b1;

        // Every SAR path once, with light regulation after each
        $display("ctrl_tb: calibrating to each of the 64 codes");
        for (int code = 0; code < 64; code++) start_up(6'(code), 12, 50);

        // Long regulation at several fire rates
        $display("ctrl_tb: regulating at fire rates of 100, 90, 50 and 10 percent");
        start_up(6'd45, 200, 100);
        start_up(6'd18, 300, 90);
        start_up(6'd33, 400, 50);
        start_up(6'd2, 400, 10);

        // Resets at random points of the sequence and of regulation
        $display("ctrl_tb: resetting at random points");
        for (int run = 0; run < 60; run++) begin
            assert_reset(random_below(3));
            use_target   = 1'b0;
            fire_percent = random_below(101);
            release_reset();
            repeat (random_below(READY_CLOCKS + 30)) @(negedge CLK);
        end

        // Short reset pulses inside one clock
        for (int run = 0; run < 20; run++) begin
            @(negedge CLK);
            #(0.5 + random_below(1000) / 100.0);
            EN = 1'b0;
            #(0.2 + random_below(100) / 100.0);
            EN = 1'b1;
            repeat (random_below(READY_CLOCKS + 10)) @(negedge CLK);
        end

        // Check coverage of the stimulus itself
        for (int code = 0; code < 64; code++) begin
            checks++;
            if (!codes_seen[code]) begin
                failures++;
                $display("ctrl_tb: SAR code %0d was never reached", code);
            end
        end
        checks++;
        if (rounds_seen < 8) begin
            failures++;
            $display("ctrl_tb: only %0d round-robin rounds were run", rounds_seen);
        end

        $display("ctrl_tb: %0d fires, %0d full rounds", fires, rounds_seen);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
