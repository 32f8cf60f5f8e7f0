module wake_bench;
    timeunit 1ns;
    timeprecision 1ps;

    // expected edges after EN
    localparam int DRIVE_EDGE = 3;
    localparam int RELEASE_EDGE = 5;
    localparam int READY_EDGE = 7;

    // timing and limits
    localparam real HALF_PERIOD = 25.0;
    localparam real PERIOD = 2 * HALF_PERIOD;
    localparam real FIRST_RISE = HALF_PERIOD;
    localparam real READ = 0.5;
    localparam real SETTLE_BAND = 1e-3;
    localparam int FINAL_SAMPLES = 8;
    localparam real LIVE_OUTPUT = 10e-3;
    localparam int LONG_EDGES = 30;
    localparam real CHECK_DELAY = 0.001;

    // EN phases after rising CLK
    localparam int PHASES = 18;
    localparam real PHASE [PHASES] = '{
        0.01, 0.1, 1.0, 6.25, 12.5, 18.75, 24.0, 24.9, 24.99,
        25.01, 25.1, 26.0, 31.25, 37.5, 43.75, 49.0, 49.9, 49.99
    };
    localparam int SHORT_EDGES = READY_EDGE + 2;
    localparam int GAPS = 4;
    localparam int GAP [GAPS] = '{0, 1, 2, 4};

    logic CLK = 1'b0;
    logic EN = 1'b0;
    logic BIAS_EN, DRIVE_EN, CLAMP, READY;
    real INP = 0.55;
    real INN = 0.25;
    real OUTP, OUTN;

    wake_ctrl controller (.CLK, .EN, .BIAS_EN, .DRIVE_EN, .CLAMP, .READY);
    trackhold model (.CLK, .BIAS_EN, .DRIVE_EN, .CLAMP, .INP, .INN, .OUTP, .OUTN);

    // result counts
    int failures = 0;
    int pulses = 0;
    int settle_checks = 0;
    real worst_margin = 1e9;

    // 20 MHz clock
    initial begin
        #(FIRST_RISE);
        forever begin
            CLK = 1'b1;
            #(HALF_PERIOD);
            CLK = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // expected state
    int rises = 0;
    bit drive_due = 1'b0;
    real enabled_at = 0.0;

    always @(posedge EN) begin
        rises = 0;
        drive_due = 1'b0;
        enabled_at = $realtime;
    end

    always @(posedge CLK) if (EN) rises++;

    always @(negedge CLK) if (EN && rises >= DRIVE_EDGE) drive_due = 1'b1;

    function automatic void fail(string text);
        failures++;
        $display("failure at %0.3f ns: %s", $realtime, text);
    endfunction

    function automatic void compare(string cause);
        logic ready, clamp, drive;
        ready = EN && rises >= READY_EDGE;
        clamp = !(EN && rises >= RELEASE_EDGE);
        drive = EN && drive_due;
        if (BIAS_EN !== EN)
            fail($sformatf("BIAS_EN is %b while EN is %b (%s)", BIAS_EN, EN, cause));
        if (DRIVE_EN !== drive)
            fail($sformatf("DRIVE_EN is %b, expected %b, %0d rising edges after EN (%s)", DRIVE_EN, drive, rises, cause));
        if (CLAMP !== clamp)
            fail($sformatf("CLAMP is %b, expected %b, %0d rising edges after EN (%s)", CLAMP, clamp, rises, cause));
        if (READY !== ready)
            fail($sformatf("READY is %b, expected %b, %0d rising edges after EN (%s)", READY, ready, rises, cause));
    endfunction

    // compare 1 ps after each event, once the flops and the counts above have settled
    always @(posedge CLK) begin
        #(CHECK_DELAY);
        compare("rising CLK edge");
    end

    always @(negedge CLK) begin
        #(CHECK_DELAY);
        compare("falling CLK edge");
    end

    always @(EN) begin
        #(CHECK_DELAY);
        compare(EN ? "EN rose" : "EN fell");
    end

    // DRIVE_EN only with CLK low
    always @(DRIVE_EN) begin
        if (CLK !== 1'b0 && EN)
            fail($sformatf("DRIVE_EN changed to %b while CLK was high", DRIVE_EN));
    end

    // output samples while enabled
    real sample_value [$];
    real sample_time [$];
    real ready_at = -1.0;
    bit long_pulse = 1'b0;

    always @(posedge READY) ready_at = $realtime;

    initial begin
        #(FIRST_RISE - READ);
        forever begin
            if (EN) begin
                sample_value.push_back(OUTP - OUTN);
                sample_time.push_back($realtime);
            end
            #(HALF_PERIOD);
        end
    end

    // READY against settling
    task automatic judge_settling();
        real settled, error, margin;
        int first_after, settled_from;

        if (!long_pulse) return;
        if (ready_at < 0) begin
            fail($sformatf("READY never rose in the pulse from %0.3f ns", enabled_at));
            return;
        end
        first_after = -1;
        for (int i = 0; i < sample_time.size(); i++)
            if (sample_time[i] > ready_at) begin
                first_after = i;
                break;
            end
        if (first_after < 0 || sample_value.size() - first_after < FINAL_SAMPLES) begin
            fail($sformatf("%0d output samples after READY in the pulse from %0.3f ns, %0d needed",
                           first_after < 0 ? 0 : sample_value.size() - first_after, enabled_at, FINAL_SAMPLES));
            return;
        end

        settled = 0.0;
        for (int i = sample_value.size() - FINAL_SAMPLES; i < sample_value.size(); i++) settled += sample_value[i];
        settled /= FINAL_SAMPLES;
        settle_checks++;

        if (settled < LIVE_OUTPUT && settled > -LIVE_OUTPUT)
            fail($sformatf("the output settled at %0.3f mV, within %0.1f mV of zero, for the pulse from %0.3f ns",
                           settled * 1e3, LIVE_OUTPUT * 1e3, enabled_at));

        settled_from = 0;
        for (int i = 0; i < sample_value.size(); i++) begin
            error = sample_value[i] - settled;
            if (error > SETTLE_BAND || error < -SETTLE_BAND) settled_from = i + 1;
        end
        if (settled_from >= sample_value.size()) settled_from = sample_value.size() - 1;
        margin = sample_time[first_after] - sample_time[settled_from];
        if (margin < worst_margin) worst_margin = margin;
        if (margin < 0)
            fail($sformatf("READY rose at %0.3f ns, the output settled within %0.1f mV only at %0.3f ns (pulse from %0.3f ns)",
                           ready_at, SETTLE_BAND * 1e3, sample_time[settled_from], enabled_at));
    endtask

    always @(negedge EN) begin
        judge_settling();
        sample_value.delete();
        sample_time.delete();
        ready_at = -1.0;
    end

    // one EN pulse
    real last_fall = 0.0;

    task automatic pulse(real rise_phase, int edges, real fall_phase, int gap, bit long);
        int start;
        real rise_time, fall_time;
        start = int'($floor((last_fall - FIRST_RISE) / PERIOD)) + gap;
        rise_time = FIRST_RISE + start * PERIOD + rise_phase;
        if (rise_time <= last_fall + CHECK_DELAY * 10) begin
            start++;
            rise_time += PERIOD;
        end
        fall_time = FIRST_RISE + (start + edges) * PERIOD + fall_phase;
        if (fall_time <= rise_time) fall_time = rise_time + (FIRST_RISE + (start + 1) * PERIOD - rise_time) / 2;
        #(rise_time - $realtime);
        long_pulse = long;
        EN = 1'b1;
        pulses++;
        #(fall_time - $realtime);
        EN = 1'b0;
        last_fall = fall_time;
    endtask

    initial begin
        last_fall = FIRST_RISE + PERIOD;

        // long pulses
        for (int i = 0; i < PHASES; i++)
            pulse(PHASE[i], LONG_EDGES, PHASE[(5 * i + 3) % PHASES], GAP[i % GAPS], 1'b1);

        // short pulses
        for (int i = 0; i < PHASES; i++)
            for (int edges = 0; edges <= SHORT_EDGES; edges++)
                pulse(PHASE[i], edges, PHASE[(7 * i + 3 * edges + 1) % PHASES], GAP[(i + edges) % GAPS], 1'b0);

        #(PERIOD * 4);
        $display("pulses = %0d", pulses);
        $display("settle_checks = %0d", settle_checks);
        $display("ready_margin_ns = %0.3f", worst_margin);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
