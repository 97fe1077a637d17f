// Sinc3 decimator by 128 for the modulator's bitstream, giving a 24-bit two's-complement word at
// 8 kS/s. dout is registered on the falling clk edge and taken as +1 or -1, and everything else
// runs on the rising edge. Three integrators run at the clock rate and three combs at the output
// rate, so a constant input gives exactly +/-2^21. Each new word comes with a one-clock valid
// pulse, and rst (synchronous, active high) clears every register but the input one.
module bm_sinc3 (
    input  logic               clk,
    input  logic               rst,
    input  logic               dout,
    output logic signed [23:0] data,
    output logic               valid
);
    localparam int WIDTH = 24;

    logic                    sample;
    logic signed [WIDTH-1:0] step;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [6:0]              phase;

    // The input register has no reset, so the first sum after a reset takes a real bit of dout
    // wherever in the cycle rst falls.
    always_ff @(negedge clk) sample <= dout;

    assign step = sample ? WIDTH'(1) : -WIDTH'(1);

    // The integrators wrap modulo 2^24. The combs undo the wrap exactly, because every word lies
    // within +/-2^21.
    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + step;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // combs at the output rate
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            phase  <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            phase <= phase + 7'd1;
            valid <= phase == 7'd127;
            if (phase == 7'd127) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end
endmodule
