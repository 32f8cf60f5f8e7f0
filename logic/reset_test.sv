module reset_test;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real HALF_PERIOD = 25.0;
    localparam real POLL = 1.0;
    localparam real SETTLE = 0.001;

    logic CLK = 1'bx;
    logic EN = 1'bx;
    wire BIAS_EN, DRIVE_EN, CLAMP, READY;

    wake_ctrl controller (.CLK, .EN, .BIAS_EN, .DRIVE_EN, .CLAMP, .READY);

    // result counts
    int unknowns = 0;
    int checks = 0;
    bit armed = 1'b0;
    bit clock_running = 1'b0;

    function automatic void judge(string name, logic value);
        checks++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            $display("unknown at %0.3f ns: %s is %b", $realtime, name, value);
        end
    endfunction

    function automatic void check();
        judge("BIAS_EN", BIAS_EN);
        judge("DRIVE_EN", DRIVE_EN);
        judge("CLAMP", CLAMP);
        judge("READY", READY);
    endfunction

    // outputs are judged 1 ps late, so that values within one time step of the zero-delay flops are not counted
    initial begin
        wait (EN === 1'b0);
        #(SETTLE);
        armed = 1'b1;
        check();
        forever begin
            #(POLL);
            check();
        end
    end

    always @(BIAS_EN or DRIVE_EN or CLAMP or READY) begin
        #(SETTLE);
        if (armed) check();
    end

    // clock, unknown when stopped
    initial begin
        wait (clock_running);
        forever begin
            CLK = 1'b1;
            #(HALF_PERIOD);
            CLK = 1'b0;
            #(HALF_PERIOD);
            if (!clock_running) begin
                CLK = 1'bx;
                wait (clock_running);
            end
        end
    end

    task automatic enable_for(real high);
        EN = 1'b1;
        #(high);
        EN = 1'b0;
    endtask

    initial begin
        // EN low, clock unknown
        #(3.0);
        EN = 1'b0;
        #(40.0);
        CLK = 1'b0;
        #(7.0);
        clock_running = 1'b1;
        #(60.0);

        // wake, then unknown clock
        enable_for(500.0);
        #(30.0);
        clock_running = 1'b0;
        #(200.0);
        clock_running = 1'b1;
        #(12.5);

        // EN low near both edges
        enable_for(180.0);
        #(24.99);
        enable_for(400.01);
        #(0.02);
        enable_for(324.99);
        #(25.0);
        enable_for(3.0);
        #(100.0);

        clock_running = 1'b0;
        #(200.0);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
