module wake_ctrl #(
    parameter int unsigned DRIVE_COUNT = 1,
    parameter int unsigned RELEASE_COUNT = 3,
    parameter int unsigned READY_COUNT = 5
) (
    input  logic CLK,
    input  logic EN,
    output logic BIAS_EN,
    output logic DRIVE_EN,
    output logic CLAMP,
    output logic READY
);

    localparam int unsigned WIDTH = $clog2(READY_COUNT + 1);

    logic [1:0] sync;
    logic [WIDTH-1:0] count;
    logic released;

    // the bias and the clock receiver need the whole wake-up time, so EN drives them directly
    assign BIAS_EN = EN;

    // enable synchroniser
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) sync <= '0;
        else sync <= {sync[0], EN};
    end

    // edge counter
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) count <= '0;
        else if (sync[1] && count != WIDTH'(READY_COUNT)) count <= count + 1'b1;
    end

    // the driver starts on a falling edge, so that its first phase is whole
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) DRIVE_EN <= 1'b0;
        else if (count >= WIDTH'(DRIVE_COUNT)) DRIVE_EN <= 1'b1;
    end

    // clamp and ready
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            released <= 1'b0;
            READY <= 1'b0;
        end else begin
            if (count >= WIDTH'(RELEASE_COUNT - 1)) released <= 1'b1;
            if (count >= WIDTH'(READY_COUNT - 1)) READY <= 1'b1;
        end
    end

    assign CLAMP = !released;

endmodule
