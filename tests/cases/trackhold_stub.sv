// first-order stand-in for the model in the tests of the logic bench: the differential output
// approaches 0.38 of the input with time constant TAU while the driver runs unclamped
module trackhold #(
    parameter real TAU = 10.0
) (
    input logic CLK, BIAS_EN, DRIVE_EN, CLAMP,
    input real INP, INN,
    output real OUTP, OUTN
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam real STEP = 0.1;
    localparam real GAIN = 0.38;
    localparam real COMMON = 0.3;

    real difference = 0.0;
    real target;

    initial begin
        OUTP = COMMON;
        OUTN = COMMON;
        forever begin
            #(STEP);
            target = (BIAS_EN && DRIVE_EN && !CLAMP) ? GAIN * (INP - INN) : 0.0;
            difference += (target - difference) * STEP / TAU;
            OUTP = COMMON + difference / 2;
            OUTN = COMMON - difference / 2;
        end
    end

endmodule
