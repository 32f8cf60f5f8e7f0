`timescale 1ps / 1fs

module bench;

    localparam real PS = 1e12;
    localparam real STEP_S = 10e-12;
    localparam real HALF_PERIOD_PS = 25000.0;
    localparam real READ_PS = 500.0;
    localparam real INPUT_COMMON_MODE_V = 0.4;
    // the first read comes after the bias has settled and the clamp has let go
    localparam real START_PS = 400000.0;

    logic CLK, BIAS_EN, DRIVE_EN, CLAMP;
    real INP, INN, OUTP, OUTN;

    real frequency_hz, differential_vpp;
    int reads, file;
    string record;

    trackhold #(
`include "parameters.svh"
        .step_s(STEP_S)
    ) dut (.*);

    // input, each value written half a step ahead of the model step that reads it
    initial begin
        real seconds;
        INP = INPUT_COMMON_MODE_V;
        INN = INPUT_COMMON_MODE_V;
        #(STEP_S * PS / 2);
        forever begin
            seconds = ($realtime + STEP_S * PS / 2) / PS;
            INP = INPUT_COMMON_MODE_V + differential_vpp / 4 * $sin(2 * 3.14159265358979 * frequency_hz * seconds);
            INN = 2 * INPUT_COMMON_MODE_V - INP;
            #(STEP_S * PS);
        end
    end

    // 20 MHz clock, first rising edge at 25 ns
    initial begin
        CLK = 1'b0;
        forever #(HALF_PERIOD_PS) CLK = ~CLK;
    end

    // wake-up in the controller's order
    initial begin
        BIAS_EN = 1'b1;
        DRIVE_EN = 1'b0;
        CLAMP = 1'b1;
        #40000 DRIVE_EN = 1'b1;
        #100000 CLAMP = 1'b0;
    end

    // reads 0.5 ns before each edge, half a step after the model step there
    initial begin
        if (!$value$plusargs("frequency_hz=%f", frequency_hz)) $fatal(1, "no +frequency_hz");
        if (!$value$plusargs("differential_vpp=%f", differential_vpp)) $fatal(1, "no +differential_vpp");
        if (!$value$plusargs("reads=%d", reads)) $fatal(1, "no +reads");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record");
        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "cannot write %s", record);
        $fwrite(file, "time clk out\n");
        #(START_PS + HALF_PERIOD_PS - READ_PS + STEP_S * PS / 2);
        for (int index = 0; index < reads; index++) begin
            $fwrite(file, "%.6e %0d %.12e\n", ($realtime - STEP_S * PS / 2) / PS, CLK, OUTP - OUTN);
            #(HALF_PERIOD_PS);
        end
        $fclose(file);
        $finish;
    end

endmodule
